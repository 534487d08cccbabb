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

# Report the code error of a record of sampling instants and inputs
proc report_codes {edges} {
    global folder
    set table [::wrdata::load [file join $folder $edges]]
    set times [::wrdata::column $table time]
    set inputs [::wrdata::column $table vin]
    set codes [codes_at [read_codes [file join $folder dout.txt]] $times]
    set result [::codefit::fit $inputs $codes]
    foreach name {error residual gain offset} figure {code_error_lsb code_residual_lsb fit_gain fit_offset} {
        ::wrdata::report $figure [dict get $result $name]
    }
    ::wrdata::report samples [llength $codes]
    return $times
}

proc sine {} {
    global folder
    lassign [read_trim [file join $folder trim.txt]] done w1 w2
    set times [report_codes edges.txt]
    if {$done > [lindex $times 0]} {
        error "the test mode finished at [format %.1f [expr {$done * 1e9}]] ns, after the first sample"
    }
    ::wrdata::report trim_w1 $w1
    ::wrdata::report trim_w2 $w2
}

# Stage-bench weights: the DAC step at the stage output over one output LSB there,
# which is 0.3 V over the next stage's design weight
proc trim {} {
    global folder
    lassign [read_trim [file join $folder trim.txt]] done w1 w2
    set table [::wrdata::load [file join $folder probe.txt]]
    foreach name {r1 r2 force1 fcode1 force2 fcode2} {
        set $name [::wrdata::column $table $name]
    }

    # Group the probed samples by the setting that the force pins show
    foreach setting {A B C D} {
        set sum($setting) 0.0
        set count($setting) 0
    }
    foreach a $r1 b $r2 f1 $force1 c1 $fcode1 f2 $force2 c2 $fcode2 {
        if {!$f1} {
            continue
        }
        set setting [expr {$c1 ? "B" : $f2 ? ($c2 ? "D" : "C") : "A"}]
        set value [expr {$setting in {A B} ? $a : $b}]
        set sum($setting) [expr {$sum($setting) + $value}]
        incr count($setting)
    }
    foreach setting {A B C D} {
        if {$count($setting) < 4} {
            error "setting $setting was probed in $count($setting) samples, not 4 or more"
        }
        set mean($setting) [expr {$sum($setting) / $count($setting)}]
    }
    set bench1 [expr {($mean(A) - $mean(B)) / (0.3 / 32.0)}]
    set bench2 [expr {($mean(C) - $mean(D)) / (0.3 / 16.0)}]

    ::wrdata::report w1_test $w1
    ::wrdata::report w1_bench $bench1
    ::wrdata::report w2_test $w2
    ::wrdata::report w2_bench $bench2
    ::wrdata::report weight_error_lsb [expr {max(abs($w1 - $bench1), abs($w2 - $bench2))}]

    # Ramp after the test mode
    set times [report_codes edges.txt]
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
