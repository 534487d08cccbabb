# Codes of the whole-converter benches

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts codefit.tcl]

# dout of the sample taken at t appears on the rising edge 3.5 clocks later
set latency 175e-9

# Read the logic's dout log: time in ns, then the code
proc read_codes {path} {
    if {![file exists $path]} {
        error "no dout log at $path"
    }
    set channel [open $path]
    set records {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is integer -strict [lindex $line 1]]} {
            close $channel
            error "$path line $number: '$line' is not a time and a code"
        }
        lappend records [expr {[lindex $line 0] * 1e-9}] [lindex $line 1]
    }
    close $channel
    return $records
}

# Find the code of each sampling instant
proc codes_at {records times} {
    global latency
    lmap time $times {
        set found {}
        foreach {stamp code} $records {
            if {abs($stamp - $time - $latency) < 5e-9} {
                set found $code
            }
        }
        if {$found eq ""} {
            error "no code for the sample at [format %.2f [expr {$time * 1e9}]] ns"
        }
        set found
    }
}

# Read the weights that the test mode wrote
proc read_trim {path} {
    if {![file exists $path]} {
        error "the test mode wrote no weights ($path is missing)"
    }
    set channel [open $path]
    set lines [lmap line [split [string trim [read $channel]] \n] {string trim $line}]
    close $channel
    set last [lindex $lines end]
    if {[llength $last] != 5} {
        error "$path: '$last' is not time, W1, W2, done and error"
    }
    lassign $last time w1 w2 done failed
    foreach value [list $time $w1 $w2] {
        if {![::wrdata::finite $value]} {
            error "$path: '$last' holds '$value', not a number"
        }
    }
    if {$done != 1 || $failed != 0} {
        error "the test mode ended with done $done and error $failed at $time ns"
    }
    return [list [expr {$time * 1e-9}] $w1 $w2]
}

# Find where a record crosses a level: a list of times and directions (1 rising, -1 falling)
proc crossings {times values level} {
    set found {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && ($previous_value - $level) * ($value - $level) < 0} {
            set share [expr {($level - $previous_value) / ($value - $previous_value)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}] \
                [expr {$value > $previous_value ? 1 : -1}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Pair each rise of one phase with the next fall of another: the windows a pin must keep out of
proc windows {times start stop level} {
    set rises [lmap {time direction} [crossings $times $start $level] {
        if {$direction < 0} continue
        set time
    }]
    set falls [lmap {time direction} [crossings $times $stop $level] {
        if {$direction > 0} continue
        set time
    }]
    set result {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend result $rise $fall
                break
            }
        }
    }
    return $result
}

# Distance of every pin edge from the windows, negative inside one; the smallest
proc edge_margin {edges windows} {
    set margin {}
    foreach edge $edges {
        foreach {open close} $windows {
            set distance [expr {$edge < $open ? $open - $edge : $edge > $close ? $edge - $close : -min($edge - $open, $close - $edge)}]
            if {$margin eq {} || $distance < $margin} {
                set margin $distance
            }
        }
    }
    return $margin
}

# Check that the force and dither pins move only where no decision or residue depends on them.
# A stage's force pins drive its DAC from the rise of its amplify phase until the next stage
# has sampled, which ends with the fall of the other family's early phase. The dither must be
# settled on the flash ladders 20 ns before the flash strobes.
proc control_timing {path} {
    set table [::wrdata::load $path]
    set times [::wrdata::column $table time]
    foreach name {force1 fcode1 force2 fcode2 dither0 dither1 p1a p2a p1se p2se p1q} {
        set $name [::wrdata::column $table $name]
    }
    set level [expr {[tcl::mathfunc::max {*}$p1a] / 2}]
    set window1 [windows $times $p1a $p2se $level]
    set window2 [windows $times $p2a $p1se $level]
    if {![llength $window1] || ![llength $window2]} {
        error "$path: no amplify window of stage 1 or stage 2"
    }

    foreach {pins windows figure} [list {force1 fcode1} $window1 stage1_force_margin_ns {force2 fcode2} $window2 stage2_force_margin_ns] {
        set edges {}
        foreach pin $pins {
            foreach {time direction} [crossings $times [set $pin] $level] {
                lappend edges $time
            }
        }
        if {![llength $edges]} {
            error "$path: the pins $pins never move"
        }
        set margin [edge_margin $edges $windows]
        ::wrdata::report $figure [expr {1e9 * $margin}]
        if {$margin <= 0} {
            error "a pin of $pins moves inside an amplify window, [format %.2f [expr {-1e9 * $margin}]] ns from its edge"
        }
    }

    set strobes [lmap {time direction} [crossings $times $p1q $level] {
        if {$direction < 0} continue
        set time
    }]
    set lead {}
    foreach pin {dither0 dither1} {
        foreach {time direction} [crossings $times [set $pin] $level] {
            foreach strobe $strobes {
                if {$strobe > $time} {
                    if {$lead eq {} || $strobe - $time < $lead} {
                        set lead [expr {$strobe - $time}]
                    }
                    break
                }
            }
        }
    }
    if {$lead eq {}} {
        error "$path: the dither pins never move before a flash strobe"
    }
    ::wrdata::report dither_lead_ns [expr {1e9 * $lead}]
    if {$lead < 20e-9} {
        error "a dither pin moves [format %.2f [expr {1e9 * $lead}]] ns before a flash strobe, under 20 ns"
    }
}

# Report the code error of a record of sampling instants and inputs
proc report_codes {edges prefix} {
    global folder
    set table [::wrdata::load [file join $folder $edges]]
    set times [::wrdata::column $table time]
    set inputs [::wrdata::column $table vin]
    set codes [codes_at [read_codes [file join $folder dout.txt]] $times]
    set result [::codefit::fit $inputs $codes]
    foreach name {error residual gain offset} figure [list ${prefix}_error_lsb ${prefix}_residual_lsb fit_gain fit_offset] {
        ::wrdata::report $figure [dict get $result $name]
    }
    ::wrdata::report samples [llength $codes]
    return $times
}

proc sine {} {
    global folder
    lassign [read_trim [file join $folder trim.txt]] done w1 w2
    set times [report_codes edges.txt code]
    if {$done > [lindex $times 0]} {
        error "the test mode finished at [format %.1f [expr {$done * 1e9}]] ns, after the first sample"
    }
    ::wrdata::report trim_w1 $w1
    ::wrdata::report trim_w2 $w2
}

# Count the changes of stage 3's decision between successive forced samples of one setting.
# The input is held through the test mode, so a stage-3 comparator whose decision changes
# within a setting sits on its input there and decides against its own previous decision.
proc stage3_changes {table} {
    foreach name {force1 fcode1 force2 fcode2 d3h d3l} {
        set $name [::wrdata::column $table $name]
    }
    set changes 0
    set forced 0
    set previous {}
    foreach f1 $force1 c1 $fcode1 f2 $force2 c2 $fcode2 high $d3h low $d3l {
        if {!$f1} {
            continue
        }
        incr forced
        set setting [list $c1 $f2 $c2]
        set decision [expr {($high ? 1 : 0) - ($low ? 1 : 0)}]
        if {$previous ne {} && [lindex $previous 0] eq $setting && [lindex $previous 1] != $decision} {
            incr changes
        }
        set previous [list $setting $decision]
    }
    if {$forced < 12} {
        error "only $forced forced samples were probed, not 12 or more"
    }
    ::wrdata::report stage3_changes $changes
}

# Stage-bench weights: each stage's DAC step at its output over one LSB there. One LSB at
# stage 2's output is 0.3 V over stage 3's design weight, and one LSB at stage 1's output is
# 0.3 V over the stage-bench W2, since the logic reconstructs with the measured W2.
proc trim {} {
    global folder
    lassign [read_trim [file join $folder trim.txt]] done w1 w2
    set table [::wrdata::load [file join $folder probe.txt]]
    foreach name {r1 r2 force1 fcode1 force2 fcode2} {
        set $name [::wrdata::column $table $name]
    }

    # Group the probed samples by the decision that the force pins show
    # Stage 1's output depends on d1 alone, stage 2's on d2 with d1 forced to 0.
    foreach group {d1_zero d1_one d2_zero d2_one} {
        set sum($group) 0.0
        set count($group) 0
    }
    foreach a $r1 b $r2 f1 $force1 c1 $fcode1 f2 $force2 c2 $fcode2 {
        if {!$f1} {
            continue
        }
        set group [expr {$c1 ? "d1_one" : "d1_zero"}]
        set sum($group) [expr {$sum($group) + $a}]
        incr count($group)
        if {$f2 && !$c1} {
            set group [expr {$c2 ? "d2_one" : "d2_zero"}]
            set sum($group) [expr {$sum($group) + $b}]
            incr count($group)
        }
    }
    foreach group {d1_zero d1_one d2_zero d2_one} {
        if {$count($group) < 4} {
            error "the samples with $group were probed $count($group) times, not 4 or more"
        }
        set mean($group) [expr {$sum($group) / $count($group)}]
    }
    set bench2 [expr {($mean(d2_zero) - $mean(d2_one)) / (0.3 / 16.0)}]
    set bench1 [expr {($mean(d1_zero) - $mean(d1_one)) / (0.3 / $bench2)}]

    ::wrdata::report w1_test $w1
    ::wrdata::report w1_bench $bench1
    ::wrdata::report w2_test $w2
    ::wrdata::report w2_bench $bench2
    ::wrdata::report w1_error_lsb [expr {abs($w1 - $bench1)}]
    ::wrdata::report w2_error_lsb [expr {abs($w2 - $bench2)}]
    ::wrdata::report weight_error_lsb [expr {max(abs($w1 - $bench1), abs($w2 - $bench2))}]
    stage3_changes $table

    control_timing [file join $folder timing.txt]

    # Ramp after the test mode
    set times [report_codes edges.txt ramp]
    if {$done > [lindex $times 0]} {
        error "the test mode finished after the first ramp sample"
    }
}

# First sample after wake against the median of the six after it
proc wake {} {
    global folder
    set table [::wrdata::load [file join $folder edges.txt]]
    set times [::wrdata::column $table time]
    if {[llength $times] != 7} {
        error "expected 7 sampling instants, found [llength $times]"
    }
    if {abs([lindex $times 0] - 100e-9) > 2e-9} {
        error "the first judged sample is at [format %.2f [expr {[lindex $times 0] * 1e9}]] ns, not 100 ns"
    }
    set codes [codes_at [read_codes [file join $folder dout.txt]] $times]
    set settled [lsort -integer [lrange $codes 1 end]]
    set median [expr {([lindex $settled 2] + [lindex $settled 3]) / 2.0}]
    ::wrdata::report first_code [lindex $codes 0]
    ::wrdata::report settled_code $median
    ::wrdata::report settled_spread [expr {[lindex $settled end] - [lindex $settled 0]}]
    ::wrdata::report first_code_error_lsb [expr {abs([lindex $codes 0] - $median)}]
    if {[lindex $settled end] - [lindex $settled 0] > 1} {
        error "the six settled codes spread over [expr {[lindex $settled end] - [lindex $settled 0]}] LSB, so the converter has not settled"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder $::env(SIGNOFF_DIR)
    ::wrdata::main [info script] {
        switch -- [lindex $::argv 0] {
            sine {sine}
            trim {trim}
            wake {wake}
            default {error "usage: converter.tcl sine|trim|wake"}
        }
    }
}
