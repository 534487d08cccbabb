# Tests of the settling bench error

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set bench [file join $root benches settling.tcl]
source $bench
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] varinga-settling-[pid]] {*}$argv

# Make an empty folder for one test
set cases 0
proc fresh {} {
    makeDirectory case[incr ::cases]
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

# Read one name = value line
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Write one record: a tail of amplitude volts and 5 ns that starts at the rise
# of the amplify phase, sampled every 0.5 ns from 10 ns before it to 600 ns after
proc record {folder index start amplitude} {
    set lines [list " time  v(o1p,o1m)"]
    for {set step -20} {$step <= 1200} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set value [expr {$t < 0 ? -0.2 : 0.3 + 2e3 * $t + $amplitude * exp(-$t / 5e-9)}]
        lappend lines [format " %.12e  %.12e" [expr {$start + $t}] $value]
    }
    makeFile [join $lines \n] settle_$index $folder
    makeFile [format %.6e $start] start_$index $folder
}

# Write six records with their own starts and tail amplitudes
proc records {folder amplitudes} {
    set index 0
    foreach amplitude $amplitudes {
        record $folder $index [expr {1.0e-6 + $index * 0.35e-6}] $amplitude
        incr index
    }
    return $folder
}

# Give the error of a 5 ns tail at 20 ns in millivolts
proc tail {amplitude} {
    format %.3f [expr {1e3 * $amplitude * exp(-4)}]
}

test worst-1 {the worst record last} -body {
    set output [printed {report_worst [records [fresh] {0.01 0.02 0.03 0.02 0.01 0.08}]}]
    list [format %.3f [figure $output error_mv]] [regexp -all -line {^settle_\d: } $output]
} -result [list [tail 0.08] 6]

test worst-2 {the worst record first} -body {
    format %.3f [figure [printed {report_worst [records [fresh] {0.08 0.02 0.03 0.02 0.01 0.04}]}] error_mv]
} -result [tail 0.08]

test worst-3 {a negative tail counts by its size} -body {
    format %.3f [figure [printed {report_worst [records [fresh] {0.01 0.02 -0.06 0.02 0.01 0.04}]}] error_mv]
} -result [tail 0.06]

test worst-4 {each record is shifted by its own start} -body {
    set folder [records [fresh] {0.01 0.02 0.03 0.02 0.01 0.08}]
    file copy -force [file join $folder start_0] [file join $folder start_5]
    printed {report_worst $folder}
} -returnCodes error -match glob -result {*the record starts after 2e-08 s*}

test worst-5 {the leakage line of every record starts at 100 ns} -body {
    set output [printed {report_worst [records [fresh] {0.01 0.02 0.03 0.02 0.01 0.08}]}]
    llength [regexp -all -line -inline {^settle_\d: \S+ mV, line from 100 ns$} $output]
} -result 6

test fail-1 {five records fail} -body {
    set folder [records [fresh] {0.01 0.02 0.03 0.02 0.01 0.08}]
    file delete [file join $folder settle_5]
    printed {report_worst $folder}
} -returnCodes error -match glob -result {expected 6 settling records in *, found 5}

test fail-2 {a missing start fails} -body {
    set folder [records [fresh] {0.01 0.02 0.03 0.02 0.01 0.08}]
    file delete [file join $folder start_3]
    printed {report_worst $folder}
} -returnCodes error -result {no amplify-phase time for record 3}

test fail-3 {a start with a unit fails} -body {
    set folder [records [fresh] {0.01 0.02 0.03 0.02 0.01 0.08}]
    makeFile 1.0e-6s start_2 $folder
    printed {report_worst $folder}
} -returnCodes error -result {amplify-phase time of record 2 is '1.0e-6s'}

test fail-4 {an empty start fails} -body {
    set folder [records [fresh] {0.01 0.02 0.03 0.02 0.01 0.08}]
    makeFile {} start_4 $folder
    printed {report_worst $folder}
} -returnCodes error -result {amplify-phase time of record 4 is ''}

test fail-5 {a ragged record fails} -body {
    set folder [records [fresh] {0.01 0.02 0.03 0.02 0.01 0.08}]
    set channel [open [file join $folder settle_1] a]
    puts $channel " 2.0e-06"
    close $channel
    printed {report_worst $folder}
} -returnCodes error -match glob -result {*settle_1 line * 1 fields under 2 names}

test fail-6 {a non-numeric residue fails} -body {
    set folder [records [fresh] {0.01 0.02 0.03 0.02 0.01 0.08}]
    set channel [open [file join $folder settle_4] a]
    puts $channel " 2.0e-06  nan"
    close $channel
    printed {report_worst $folder}
} -returnCodes error -match glob -result {*settle_4 line *: not a number: nan}

test cli-1 {the command reports the worst record} -body {
    set ::env(SIGNOFF_DIR) [records [fresh] {0.01 0.02 0.03 0.02 0.01 0.08}]
    set output [exec [info nameofexecutable] $bench]
    format %.3f [figure $output error_mv]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result [tail 0.08]

test cli-2 {the command fails on a missing record} -body {
    set ::env(SIGNOFF_DIR) [fresh]
    list [catch {exec [info nameofexecutable] $bench 2>@1} output] [lindex [split $output \n] 0]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match glob -result {1 {settling.tcl: expected 6 settling records in *, found 0}}

cleanupTests
file delete -force [temporaryDirectory]
