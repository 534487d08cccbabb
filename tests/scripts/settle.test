# Tests of the leakage-corrected settling error

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts settle.tcl]
set cases [file join $root tests cases scripts]

# Run a script as a command and return its exit code and output
proc cli {script args} {
    set status [catch {exec [info nameofexecutable] [file join $::root scripts $script] {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

# Write columns in the layout of ngspice wrdata and return the path
proc table {name names rows} {
    set lines [list " [join $names {  }]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.12e $value}] {  }]"
    }
    makeFile [join $lines \n] $name
}

# Read one name = value line
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Sample an expression of t every 0.1 ns up to length
proc record {length expression} {
    set times {}
    set values {}
    set steps [expr {int(round($length / 0.1e-9))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set t [expr {$step * 0.1e-9}]
        lappend times $t
        lappend values [expr $expression]
    }
    list $times $values
}

# Format the error in millivolts
proc millivolts {result} {
    format %.4f [expr {1e3 * [dict get $result error]}]
}

test settle-ramp-1 {a leakage ramp is removed and the fast part remains} -body {
    set result [::settle::measure {*}[record 1e-6 {0.3 + 1e3 * $t + 5e-3 * exp(-$t / 2e-9)}]]
    list [millivolts $result] [format %.4f [dict get $result slope]] [dict get $result window]
} -result [list [format %.4f [expr {5 * exp(-10)}]] 1000.0000 100e-9]

test settle-ramp-2 {a pure ramp has no settling error} -body {
    set result [::settle::measure {*}[record 1e-6 {0.3 - 2e3 * $t}]]
    expr {[dict get $result error] < 1e-9}
} -result 1

test settle-tail-1 {a 3 mV tail of 200 ns is reported, not fitted away} -body {
    set result [::settle::measure {*}[record 2e-6 {0.3 + 3e-3 * exp(-$t / 200e-9)}]]
    set error [expr {1e3 * [dict get $result error]}]
    list [expr {$error > 2.6 && $error < 2.75}] [expr {[dict get $result window] >= 700e-9}]
} -result {1 1}

test settle-tail-2 {the same tail on a leakage ramp gives the same figure} -body {
    set plain [::settle::measure {*}[record 2e-6 {0.3 + 3e-3 * exp(-$t / 200e-9)}]]
    set ramped [::settle::measure {*}[record 2e-6 {0.3 + 1e3 * $t + 3e-3 * exp(-$t / 200e-9)}]]
    expr {abs([dict get $plain error] - [dict get $ramped error]) < 50e-6}
} -result 1

test settle-worst-1 {an error at the start of the window} -body {
    set result [::settle::measure {*}[record 1e-6 {0.3 + 1e3 * $t + 1e-3 * exp(-((($t - 20e-9) / 1e-9) ** 2))}]]
    list [millivolts $result] [dict get $result worst]
} -result {1.0000 20e-9}

test settle-worst-2 {an error at the end of the window} -body {
    set result [::settle::measure {*}[record 1e-6 {0.3 + 1e3 * $t - 1e-3 * exp(-((($t - 22e-9) / 1e-9) ** 2))}]]
    list [millivolts $result] [format %.1f [expr {1e9 * [dict get $result worst]}]]
} -result {1.0000 22.0}

test settle-worst-3 {a peak inside the window, away from its bounds} -body {
    set result [::settle::measure {*}[record 1e-6 {0.3 + 1e3 * $t + 1e-3 * exp(-((($t - 21e-9) / 0.1e-9) ** 2))}]]
    list [millivolts $result] [format %.1f [expr {1e9 * [dict get $result worst]}]]
} -result {1.0000 21.0}

test settle-end-1 {a peak just before 22 ns counts} -body {
    millivolts [::settle::measure {*}[record 1e-6 {0.3 + 1e-3 * exp(-((($t - 21.8e-9) / 0.1e-9) ** 2))}]]
} -result 1.0000

test settle-end-2 {a peak just after 22 ns does not count} -body {
    expr {1e3 * [dict get [::settle::measure {*}[record 1e-6 {0.3 + 1e-3 * exp(-((($t - 22.3e-9) / 0.1e-9) ** 2))}]] error] < 0.001}
} -result 1

test settle-slope-1 {slopes 3 % apart do not agree, so the line starts one window later} -body {
    set result [::settle::measure {*}[record 1.5e-6 {0.3 + 1e4 * min($t, 300e-9) + 1.03e4 * max(0.0, $t - 300e-9)}]]
    list [format %.0f [expr {1e9 * [dict get $result window]}]] [format %.1f [dict get $result slope]]
} -result {300 10300.0}

test settle-bounds-1 {the window bounds are options} -body {
    set record [record 1e-6 {0.3 + 5e-3 * exp(-$t / 2e-9)}]
    list [millivolts [::settle::measure {*}$record from 10e-9 to 12e-9]] \
        [millivolts [::settle::measure {*}$record from 24e-9 to 26e-9]]
} -result [list [format %.4f [expr {5 * exp(-5)}]] [format %.4f [expr {5 * exp(-12)}]]]

test settle-cli-1 {the command prints the error in millivolts} -body {
    lassign [record 1e-6 {0.3 + 1e3 * $t + 5e-3 * exp(-$t / 2e-9)}] times values
    set path [table ramp.txt {time v(residue)} [lmap time $times value $values {list $time $value}]]
    lassign [cli settle.tcl $path -residue v(residue)] code output
    list $code [format %.4f [figure $output error_mv]] [format %.4f [figure $output leakage_mv_per_us]]
} -result [list 0 [format %.4f [expr {5 * exp(-10)}]] 1.0000]

test settle-fail-1 {a tail that never settles in the record fails} -body {
    lassign [record 700e-9 {0.3 + 3e-3 * exp(-$t / 200e-9)}] times values
    cli settle.tcl [table short.txt {time residue} [lmap time $times value $values {list $time $value}]]
} -match glob -result {1 *no two successive windows agree*}

test settle-fail-2 {a record too short for two windows fails} -body {
    lassign [record 400e-9 {0.3}] times values
    cli settle.tcl [table shorter.txt {time residue} [lmap time $times value $values {list $time $value}]]
} -match glob -result {1 *too short for two windows*}

test settle-fail-3 {swapped window bounds fail} -body {
    lassign [record 1e-6 {0.3}] times values
    cli settle.tcl [table swapped.txt {time residue} [lmap time $times value $values {list $time $value}]] \
        -from 22e-9 -to 20e-9
} -match glob -result {1 *ends before it starts*}

test settle-fail-4 {a garbled field fails} -body {
    cli settle.tcl [file join $cases garbled_field.txt]
} -match glob -result {1 *not a number: 3.0001000e-01x*}

test settle-fail-5 {a missing column fails} -body {
    lassign [record 1e-6 {0.3}] times values
    cli settle.tcl [table named.txt {time residue} [lmap time $times value $values {list $time $value}]] -residue v(out)
} -match glob -result {1 *no column v(out)*}

test settle-fail-6 {a missing file fails} -body {
    cli settle.tcl [file join [temporaryDirectory] absent.txt]
} -match glob -result {1 *no such file*}

test settle-fail-7 {a non-numeric option fails} -body {
    lassign [record 1e-6 {0.3}] times values
    cli settle.tcl [table flat.txt {time residue} [lmap time $times value $values {list $time $value}]] -to 22ns
} -match glob -result {1 *-to needs a number*}

cleanupTests
