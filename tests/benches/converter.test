# Tests of the converter bench codes

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set bench [file join $root benches converter.tcl]
source $bench
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] varinga-converter-[pid]] {*}$argv

# Make an empty folder for one test and point the entries at it
set cases 0
proc fresh {} {
    set ::folder [makeDirectory case[incr ::cases]]
}

# Write lines into the test folder and return the path
proc write {name lines} {
    makeFile [join $lines \n] $name $::folder
}

# Collect what stdout receives
proc capture {command args} {
    switch -- $command {
        initialize {return {initialize finalize write}}
        write {append ::printed [lindex $args 1]; return {}}
    }
}

# Run a body and return what it printed
proc printed {body} {
    set ::printed {}
    flush stdout
    chan push stdout capture
    set status [catch {uplevel 1 $body} message options]
    chan pop stdout
    if {$status} {
        return -options $options $message
    }
    return $::printed
}

# Run the bench script as a command on the test folder
proc cli {args} {
    set ::env(SIGNOFF_DIR) $::folder
    set status [catch {exec [info nameofexecutable] $::bench {*}$args 2>@1} output options]
    unset ::env(SIGNOFF_DIR)
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

# Read one name = value line
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Quantize a differential voltage to 8 bits
proc quantize {vin} {
    expr {min(255, max(0, int(floor($vin / $::codefit::lsb + 128))))}
}

# Write a ramp of 64 samples from first ns, each in the middle of a code,
# and the dout log with the codes 175 ns plus lag later and the reset code before them
proc ramp {first {changes {}} {lag 0}} {
    set edges [list "time vin"]
    set log [list "[expr {$first - 400}].000 128"]
    for {set index 0} {$index < 64} {incr index} {
        set time [expr {$first + 50 * $index}]
        set vin [expr {(30 + 3 * $index + 0.5 - 128) * $::codefit::lsb}]
        set code [quantize $vin]
        if {[dict exists $changes $index]} {
            incr code [dict get $changes $index]
        }
        lappend edges [format "%.4e %.9e" [expr {$time * 1e-9}] $vin]
        lappend log [format "%.3f %d" [expr {$time + 175 + $lag}] $code]
    }
    write edges.txt $edges
    write dout.txt $log
}

# Write the test-mode log, ending with the given line
proc trimlog {last} {
    write trim.txt [list "100 0 0 0 0" "400 15 7 0 0" $last]
}

# Write the probed stage outputs of the three force settings in turn, with skipped rows between
# Each setting gives stage 1's outputs and, where d2 is forced, stage 2's. Stage 3 decides
# +1 in A and -1 in B and C, unless decisions gives a setting's list of stage-3 decisions.
proc probe {settings {decisions {}}} {
    set pins {A {1 0 1 0} B {1 1 0 0} C {1 0 1 1}}
    set decisions [dict merge {A {1 1 1 1} B {-1 -1 -1 -1} C {-1 -1 -1 -1}} $decisions]
    set lines [list "time r1 r2 force1 fcode1 force2 fcode2 d3h d3l"]
    set time 100
    foreach setting {A B C} {
        for {set sample 0} {$sample < 4} {incr sample} {
            if {![dict exists $settings $setting]} {
                continue
            }
            lassign [dict get $settings $setting] first second
            if {$sample >= [llength $first]} {
                continue
            }
            set r2 [expr {$setting eq "B" ? -7.0 : [lindex $second $sample]}]
            set decision [lindex [dict get $decisions $setting] $sample]
            set stage3 [list [expr {$decision == 1}] [expr {$decision == -1}]]
            lappend lines "[incr time 50]e-9 [lindex $first $sample] $r2 [dict get $pins $setting] $stage3"
            lappend lines "[incr time 50]e-9 5.0 -5.0 0 1 1 1 1 1"
        }
    }
    write probe.txt $lines
}

# Level of a phase or pin at t ns: high inside any of the intervals, with 0.1 ns edges
proc level {t intervals} {
    set value 0.0
    foreach {rise fall} $intervals {
        set up [expr {min(1.0, max(0.0, ($t - $rise) / 0.1))}]
        set down [expr {min(1.0, max(0.0, ($t - $fall) / 0.1))}]
        set value [expr {max($value, $up - $down)}]
    }
    expr {1.2 * $value}
}

# Write a timing record over 0 to 260 ns of a 50 ns clock: stage 1 amplifies from 52 ns in
# every period until stage 2 samples at the clock's rise, stage 2 from 77 ns until 100 ns.
# Pins are given as their intervals high.
proc timing {{pins {}}} {
    set defaults {force1 {76 126} fcode1 {} force2 {101 151} fcode2 {151 201} dither0 {77.5 127.5} dither1 {}}
    set pins [dict merge $defaults $pins]
    foreach {name first low high} {p1a 52 0 22.8 p2a 77 0 22.8 p1se 25.3 0 24.7 p2se 50.3 0 24.7 p1q 50.1 0 24.8} {
        set intervals {}
        for {set start [expr {$first - 50}]} {$start < 260} {set start [expr {$start + 50}]} {
            lappend intervals $start [expr {$start + $high}]
        }
        dict set pins $name $intervals
    }
    set names {force1 fcode1 force2 fcode2 dither0 dither1 p1a p2a p1se p2se p1q}
    set lines [list "time [join $names]"]
    for {set step 0} {$step <= 2600} {incr step} {
        set t [expr {$step * 0.1}]
        set row [format %.4e [expr {$t * 1e-9}]]
        foreach name $names {
            append row " " [level $t [dict get $pins $name]]
        }
        lappend lines $row
    }
    write timing.txt $lines
}

test timing-1 {the margins of the force pins and the lead of the dither} -body {
    fresh
    timing
    set output [printed {control_timing [file join $folder timing.txt]}]
    lmap name {stage1_force_margin_ns stage2_force_margin_ns dither_lead_ns} {
        format %.2f [figure $output $name]
    }
} -result {1.00 1.00 22.60}

test timing-2 {the smaller force margin wins, smaller one first} -body {
    fresh
    timing {force1 {75.5 126}}
    format %.2f [figure [printed {control_timing [file join $folder timing.txt]}] stage1_force_margin_ns]
} -result 0.50

test timing-3 {the smaller force margin wins, smaller one last} -body {
    fresh
    timing {force1 {76 125.5}}
    format %.2f [figure [printed {control_timing [file join $folder timing.txt]}] stage1_force_margin_ns]
} -result 0.50

test timing-4 {a stage-1 force edge inside its amplify window fails} -body {
    fresh
    timing {fcode1 {60 126}}
    printed {control_timing [file join $folder timing.txt]}
} -returnCodes error -result {a pin of force1 fcode1 moves inside an amplify window, 8.00 ns from its edge}

test timing-5 {a stage-2 force edge after stage 2's amplify phase rose fails} -body {
    fresh
    timing {force2 {80 151}}
    printed {control_timing [file join $folder timing.txt]}
} -returnCodes error -result {a pin of force2 fcode2 moves inside an amplify window, 3.00 ns from its edge}

test timing-6 {a dither edge 15 ns before a flash strobe fails} -body {
    fresh
    timing {dither1 {135 185}}
    printed {control_timing [file join $folder timing.txt]}
} -returnCodes error -result {a dither pin moves 15.10 ns before a flash strobe, under 20 ns}

test timing-7 {force pins that never move fail} -body {
    fresh
    timing {force2 {} fcode2 {}}
    printed {control_timing [file join $folder timing.txt]}
} -returnCodes error -match glob -result {*the pins force2 fcode2 never move}

test timing-8 {a missing record fails} -body {
    fresh
    printed {control_timing [file join $folder timing.txt]}
} -returnCodes error -match glob -result {no such file: *timing.txt}

# Probe values with a stage-1 step of 0.6 V and a stage-2 step of 0.58125 V: W2 = 31 LSB,
# and W1 = 62 LSB on the scale of that W2 (64 LSB on the scale of 32)
set stages {
    A {{0.14 0.15 0.16 0.15} {0.30 0.31 0.29 0.30}}
    B {{-0.46 -0.45 -0.44 -0.45} {}}
    C {{0.15 0.15 0.15 0.15} {-0.27125 -0.29125 -0.28125 -0.28125}}
}

# Write wake instants from first ns and their codes, logged 175 ns plus lag later
proc wakeup {first codes {lag 0}} {
    set edges [list time]
    set log {}
    foreach code $codes {
        lappend edges [format %.4e [expr {$first * 1e-9}]]
        lappend log [format "%.3f %d" [expr {$first + 175 + $lag}] $code]
        set first [expr {$first + 50}]
    }
    write edges.txt $edges
    write dout.txt $log
}

test read-codes-1 {the dout log is read in seconds} -body {
    fresh
    read_codes [write dout.txt {"1175.0 131" "" "1225.5 7"}]
} -result [list [expr {1175.0 * 1e-9}] 131 [expr {1225.5 * 1e-9}] 7]

test read-codes-2 {a missing log fails} -body {
    fresh
    read_codes [file join $folder dout.txt]
} -returnCodes error -match glob -result {no dout log at *}

test read-codes-3 {a ragged line fails} -body {
    fresh
    read_codes [write dout.txt {"1175.0 131" "1225.0 132 1"}]
} -returnCodes error -match glob -result {*line 2: '1225.0 132 1' is not a time and a code}

test read-codes-4 {a non-numeric code fails} -body {
    fresh
    read_codes [write dout.txt {"1175.0 131" "1225.0 x"}]
} -returnCodes error -match glob -result {*line 2: *is not a time and a code}

test codes-at-1 {each sample takes the code logged 175 ns later} -body {
    codes_at {1125e-9 90 1175e-9 91 1225e-9 92 1275e-9 93} {1000e-9 1050e-9}
} -result {91 92}

test codes-at-2 {a code within 5 ns of the latency is found} -body {
    codes_at {1179e-9 91 1221e-9 92} {1000e-9 1050e-9}
} -result {91 92}

test codes-at-3 {a log one clock late has no code} -body {
    codes_at {1225e-9 91 1275e-9 92} {1000e-9 1050e-9}
} -returnCodes error -result {no code for the sample at 1000.00 ns}

test codes-at-4 {a log one clock early has no code} -body {
    codes_at {1125e-9 91} {1000e-9}
} -returnCodes error -result {no code for the sample at 1000.00 ns}

test codes-at-5 {a code 6 ns off is not taken} -body {
    codes_at {1181e-9 91} {1000e-9}
} -returnCodes error -match glob -result {no code for the sample*}

test read-trim-1 {the last line gives the weights} -body {
    fresh
    read_trim [write trim.txt {"400 15 7 0 1" "800 16.25 8.1 1 0"}]
} -result [list [expr {800 * 1e-9}] 16.25 8.1]

test read-trim-2 {a test mode that ends with an error fails} -body {
    fresh
    read_trim [write trim.txt {"400 15 7 0 0" "800 16.25 8.1 1 1"}]
} -returnCodes error -result {the test mode ended with done 1 and error 1 at 800 ns}

test read-trim-3 {a test mode that never finished fails} -body {
    fresh
    read_trim [write trim.txt {"400 15 7 0 0" "800 16.25 8.1 0 0"}]
} -returnCodes error -match glob -result {*done 0 and error 0*}

test read-trim-4 {a missing log fails} -body {
    fresh
    read_trim [file join $folder trim.txt]
} -returnCodes error -match glob -result {the test mode wrote no weights*}

test read-trim-5 {a ragged last line fails} -body {
    fresh
    read_trim [write trim.txt {"400 15 7 0 0" "800 16.25 1 0"}]
} -returnCodes error -match glob -result {*is not time, W1, W2, done and error}

test read-trim-6 {a non-numeric weight fails} -body {
    fresh
    read_trim [write trim.txt {"400 15 7 0 0" "800 16.2x 8.1 1 0"}]
} -returnCodes error -match glob -result {*holds '16.2x', not a number}

test sine-1 {the sine entry reports the code error and the weights} -body {
    fresh
    trimlog "800 16.25 8.1 1 0"
    ramp 1000 {10 2}
    set output [printed sine]
    list [figure $output code_error_lsb] [figure $output samples] \
        [figure $output trim_w1] [figure $output trim_w2] [format %.2f [figure $output fit_gain]]
} -result {2 64 16.25 8.1 1.00}

test sine-2 {the larger bad code wins, larger one first} -body {
    fresh
    trimlog "800 16.25 8.1 1 0"
    ramp 1000 {5 -3 50 2}
    figure [printed sine] code_error_lsb
} -result 3

test sine-3 {the larger bad code wins, larger one last} -body {
    fresh
    trimlog "800 16.25 8.1 1 0"
    ramp 1000 {5 2 50 -3}
    figure [printed sine] code_error_lsb
} -result 3

test sine-4 {a test mode that finished after the first sample fails} -body {
    fresh
    trimlog "1200 16.25 8.1 1 0"
    ramp 1000
    printed sine
} -returnCodes error -match glob -result {the test mode finished at 1200.0 ns, after the first sample}

test sine-5 {a dout log one clock late has no code for the first sample} -body {
    fresh
    trimlog "800 16.25 8.1 1 0"
    ramp 1000 {} 50
    printed sine
} -returnCodes error -result {no code for the sample at 1000.00 ns}

test sine-6 {a dout log one clock early has no code for the last sample} -body {
    fresh
    trimlog "800 16.25 8.1 1 0"
    ramp 1000 {} -50
    printed sine
} -returnCodes error -result {no code for the sample at 4150.00 ns}

test sine-9 {a ragged edge record fails} -body {
    fresh
    trimlog "800 16.25 8.1 1 0"
    ramp 1000
    write edges.txt {"time vin" "1e-6 0.1" "1.05e-6"}
    printed sine
} -returnCodes error -match glob -result {*line 3: 1 fields under 2 names}

test sine-7 {the command runs the sine entry} -body {
    fresh
    trimlog "800 16.25 8.1 1 0"
    ramp 1000
    lassign [cli sine] code output
    list $code [figure $output code_error_lsb] [figure $output trim_w1]
} -result {0 0 16.25}

test sine-8 {a non-numeric weight fails the command} -body {
    fresh
    trimlog "800 16.2x 8.1 1 0"
    ramp 1000
    lindex [cli sine] 0
} -result 1

test trim-1 {the bench weights, with the error set by W1} -body {
    fresh
    trimlog "800 62.25 31.1 1 0"
    probe $stages
    timing
    ramp 1000
    set output [printed trim]
    list [format %.4f [figure $output w1_bench]] [format %.4f [figure $output w2_bench]] \
        [figure $output w1_test] [figure $output w2_test] \
        [format %.4f [figure $output weight_error_lsb]] [figure $output ramp_error_lsb]
} -result {62.0000 31.0000 62.25 31.1 0.2500 0}

test trim-2 {the weight error set by W2} -body {
    fresh
    trimlog "800 62.05 30.5 1 0"
    probe $stages
    timing
    ramp 1000
    format %.4f [figure [printed trim] weight_error_lsb]
} -result 0.5000

test trim-12 {W1 takes its scale from the bench W2, not from 32} -body {
    fresh
    trimlog "800 62 31 1 0"
    probe $stages
    timing
    ramp 1000
    set output [printed trim]
    list [format %.4f [figure $output w1_error_lsb]] [format %.4f [figure $output weight_error_lsb]]
} -result {0.0000 0.0000}

test trim-3 {swapped stage-1 settings turn the sign of W1} -body {
    fresh
    trimlog "800 62 31 1 0"
    set one [lindex [dict get $stages B] 0]
    set zero [lindex [dict get $stages A] 0]
    probe [dict create A [list $one [lindex [dict get $stages A] 1]] B [list $zero {}] \
        C [list $one [lindex [dict get $stages C] 1]]]
    timing
    ramp 1000
    set output [printed trim]
    list [format %.4f [figure $output w1_bench]] [format %.4f [figure $output w2_bench]]
} -result {-62.0000 31.0000}

test trim-4 {swapped stage-2 settings turn the sign of W2, and of W1 through its scale} -body {
    fresh
    trimlog "800 62 31 1 0"
    probe [dict create A [list [lindex [dict get $stages A] 0] [lindex [dict get $stages C] 1]] \
        B [dict get $stages B] C [list [lindex [dict get $stages C] 0] [lindex [dict get $stages A] 1]]]
    timing
    ramp 1000
    set output [printed trim]
    list [format %.4f [figure $output w1_bench]] [format %.4f [figure $output w2_bench]]
} -result {-62.0000 -31.0000}

test trim-5 {the ramp after the test mode is judged} -body {
    fresh
    trimlog "800 16 8 1 0"
    probe $stages
    timing
    ramp 1000 {40 -2}
    figure [printed trim] ramp_error_lsb
} -result 2

test trim-6 {a decision probed fewer than 4 times fails} -body {
    fresh
    trimlog "800 16 8 1 0"
    probe [dict replace $stages C {{0.15 0.15 0.15} {-0.27 -0.29 -0.28}}]
    timing
    ramp 1000
    printed trim
} -returnCodes error -result {the samples with d2_one were probed 3 times, not 4 or more}

test trim-7 {a test mode with an error fails} -body {
    fresh
    trimlog "800 16 8 1 1"
    probe $stages
    timing
    ramp 1000
    printed trim
} -returnCodes error -match glob -result {the test mode ended with done 1 and error 1*}

test trim-8 {a missing probe record fails} -body {
    fresh
    trimlog "800 16 8 1 0"
    ramp 1000
    printed trim
} -returnCodes error -match glob -result {no such file: *probe.txt}

test trim-9 {a non-numeric probe value fails} -body {
    fresh
    trimlog "800 16 8 1 0"
    probe [dict replace $stages A {{0.14 0.15 0.16 0.15x} {0.30 0.31 0.29 0.30}}]
    timing
    ramp 1000
    printed trim
} -returnCodes error -match glob -result {*not a number: 0.15x}

test trim-10 {a test mode that finished after the first ramp sample fails} -body {
    fresh
    trimlog "1001 16 8 1 0"
    probe $stages
    timing
    ramp 1000
    printed trim
} -returnCodes error -result {the test mode finished after the first ramp sample}

test stage3-1 {stage 3 deciding alike within each setting gives no change} -body {
    fresh
    trimlog "800 62 31 1 0"
    probe $stages {A {0 0 0 0}}
    timing
    ramp 1000
    figure [printed trim] stage3_changes
} -result 0

test stage3-2 {stage 3 deciding 0 and +1 on alternate samples of setting A changes three times} -body {
    fresh
    trimlog "800 62 31 1 0"
    probe $stages {A {0 1 0 1}}
    timing
    ramp 1000
    figure [printed trim] stage3_changes
} -result 3

test stage3-3 {changes in B and C each count, and none between settings} -body {
    fresh
    trimlog "800 62 31 1 0"
    probe $stages {A {-1 -1 -1 -1} B {-1 0 -1 -1} C {1 -1 -1 -1}}
    timing
    ramp 1000
    figure [printed trim] stage3_changes
} -result 3

test stage3-4 {a probe record without the stage-3 decisions fails} -body {
    fresh
    trimlog "800 62 31 1 0"
    probe $stages
    set lines [split [string trim [viewFile probe.txt $::folder]] \n]
    write probe.txt [lmap line $lines {lrange $line 0 end-2}]
    timing
    ramp 1000
    printed trim
} -returnCodes error -match glob -result {*no column d3h*}

test stage3-5 {fewer than 12 forced samples fail} -body {
    fresh
    probe [dict create A [dict get $stages A] C [dict get $stages C]] {}
    printed {stage3_changes [::wrdata::load [file join $::folder probe.txt]]}
} -returnCodes error -result {only 8 forced samples were probed, not 12 or more}

test trim-11 {the command runs the trim entry} -body {
    fresh
    trimlog "800 62.25 31.1 1 0"
    probe $stages
    timing
    ramp 1000
    lassign [cli trim] code output
    list $code [format %.4f [figure $output weight_error_lsb]]
} -result {0 0.2500}

test wake-1 {the first code against the median of the six after it} -body {
    fresh
    wakeup 100 {140 128 128 129 129 129 128}
    set output [printed wake]
    list [figure $output first_code] [figure $output settled_code] \
        [figure $output settled_spread] [figure $output first_code_error_lsb]
} -result {140 128.5 1 11.5}

test wake-2 {a first code below the settled codes} -body {
    fresh
    wakeup 101.5 {120 128 129 128 129 128 129}
    figure [printed wake] first_code_error_lsb
} -result 8.5

test wake-3 {six instants fail} -body {
    fresh
    wakeup 100 {140 128 128 128 130 130}
    printed wake
} -returnCodes error -result {expected 7 sampling instants, found 6}

test wake-4 {a first instant 3 ns late fails} -body {
    fresh
    wakeup 103 {140 128 128 128 130 130 130}
    printed wake
} -returnCodes error -match glob -result {the first judged sample is at 103.00 ns, not 100 ns}

test wake-5 {a dout log one clock late has no code} -body {
    fresh
    wakeup 100 {140 128 128 128 130 130 130} 50
    printed wake
} -returnCodes error -result {no code for the sample at 100.00 ns}

test wake-6 {a missing dout log fails} -body {
    fresh
    wakeup 100 {140 128 128 128 130 130 130}
    file delete [file join $folder dout.txt]
    printed wake
} -returnCodes error -match glob -result {no dout log at *}

test wake-7 {the command runs the wake entry and fails on a short record} -body {
    fresh
    wakeup 100 {140 128 128 128 129 129 129}
    set good [cli wake]
    wakeup 100 {140 128 128 128 129 129}
    set short [cli wake]
    list [lindex $good 0] [figure [lindex $good 1] first_code_error_lsb] [lindex $short 0] [lindex $short 1]
} -result {0 11.5 1 {converter.tcl: expected 7 sampling instants, found 6}}

test wake-8 {settled codes spread over 2 LSB fail the run, wide code last} -body {
    fresh
    wakeup 100 {140 128 128 128 129 129 130}
    printed wake
} -returnCodes error -result {the six settled codes spread over 2 LSB, so the converter has not settled}

test wake-9 {settled codes spread over 2 LSB fail the run, wide code first} -body {
    fresh
    wakeup 100 {128 126 128 128 127 127 127}
    printed wake
} -returnCodes error -result {the six settled codes spread over 2 LSB, so the converter has not settled}

test entry-1 {an unknown entry fails} -body {
    fresh
    cli ramp
} -result {1 {converter.tcl: usage: converter.tcl sine|trim|wake}}

cleanupTests
file delete -force [temporaryDirectory]
