#!/usr/bin/env tclsh
# Run every test file under tests/

set here [file dirname [file normalize [info script]]]

# Collect *.test files in every folder below
proc collect {folder} {
    set found [lsort [glob -nocomplain -type f -directory $folder *.test]]
    foreach child [lsort [glob -nocomplain -type d -directory $folder *]] {
        lappend found {*}[collect $child]
    }
    return $found
}

set files [collect $here]
if {![llength $files]} {
    puts "no test files under $here"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
foreach file $files {
    set name [string range $file [string length [file dirname $here]]+1 end]
    puts -nonewline "$name ... "
    flush stdout
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]

    # Count a file that prints no summary, or skips a test, as failed
    if {![regexp -line {:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "no tcltest summary (exit [expr {$status ? "non-zero" : 0}])"
        puts $output
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    puts "$pass passed, $fail failed, $skip skipped"
    if {$fail || $skip} {
        puts $output
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
