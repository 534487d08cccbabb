# Tests of the bench CPU time

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set bench [file join $root benches cpu.tcl]
source $bench
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] varinga-cpu-[pid]] {*}$argv

# Make an empty folder for one test
set cases 0
proc fresh {} {
    makeDirectory case[incr ::cases]
}

# Write a run log with one resource report for each time given
proc runlog {folder args} {
    set lines [list "Circuit: * sine bench" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    foreach seconds $args {
        lappend lines "" "Total elapsed time (seconds) = [expr {$seconds + 7.5}]" ""
        lappend lines "Total DRAM available = 7935.000 MB." "DRAM currently available = 3150.000 MB."
        lappend lines "Total analysis time (seconds) = $seconds" "Transient time = [expr {$seconds - 0.5}]"
    }
    makeFile [join $lines \n] run.log $folder
}

# Run the script as a command on a folder
proc cli {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] $::bench 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    list $status [lindex [split $output \n] 0]
}

test cpu-1 {one report gives its analysis time} -body {
    cpu_seconds [runlog [fresh] 12.345]
} -result 12.345

test cpu-2 {two reports add up} -body {
    cpu_seconds [runlog [fresh] 3.5 41.25]
} -result 44.75

test cpu-3 {eight reports add up, in either order of size} -body {
    cpu_seconds [runlog [fresh] 41.25 3.5 10 10 10 10 0.25 0.5]
} -result 85.5

test cpu-4 {an exponent is read} -body {
    cpu_seconds [runlog [fresh] 1.5e+03]
} -result 1500.0

test cpu-5 {a log without a report fails} -body {
    cpu_seconds [makeFile "Circuit: * sine bench\nngspice-44 done" run.log [fresh]]
} -returnCodes error -match glob -result {the run log has no resource report*}

test cpu-6 {a missing log fails} -body {
    cpu_seconds [file join [fresh] run.log]
} -returnCodes error -match glob -result {no run log at *run.log}

test cpu-7 {a garbled time fails} -body {
    cpu_seconds [makeFile "Total analysis time (seconds) = n/a" run.log [fresh]]
} -returnCodes error -match glob -result {the run log has no resource report*}

test cpu-8 {a time with two points fails} -body {
    cpu_seconds [makeFile "Total analysis time (seconds) = 1.2.3" run.log [fresh]]
} -returnCodes error -match glob -result {*'1.2.3' seconds, not a number}

test cli-1 {the command prints the total to a tenth of a second} -body {
    cli [file dirname [runlog [fresh] 3.5 41.26]]
} -result {0 {cpu_s = 44.8}}

test cli-2 {the command fails without a report} -body {
    set folder [fresh]
    makeFile "ngspice-44 done" run.log $folder
    cli $folder
} -result {1 {cpu.tcl: the run log has no resource report (the deck must print 'rusage all')}}

test cli-3 {the command fails on a time with two points} -body {
    set folder [fresh]
    makeFile "Total analysis time (seconds) = 1.2.3" run.log $folder
    lindex [cli $folder] 0
} -result 1

test cli-4 {the command fails without a log} -body {
    cli [fresh]
} -match glob -result {1 {cpu.tcl: no run log at *}}

cleanupTests
file delete -force [temporaryDirectory]
