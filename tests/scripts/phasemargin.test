# Tests of the phase margin from a loop gain

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts phasemargin.tcl]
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
        lappend lines " [join [lmap value $row {format %.9e $value}] {  }]"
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

# Tabulate gain * product of (1 + j f / zero) / product of (1 + j f / pole)
# at twenty points a decade from 10 Hz to 10 GHz
proc loop {gain poles {zeros {}}} {
    set rows {}
    for {set step 0} {$step <= 180} {incr step} {
        set frequency [expr {10 * 10 ** ($step / 20.0)}]
        set magnitude $gain
        set phase 0.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $frequency / $pole)}]
            set phase [expr {$phase - atan($frequency / $pole)}]
        }
        foreach zero $zeros {
            set magnitude [expr {$magnitude * hypot(1, $frequency / $zero)}]
            set phase [expr {$phase + atan($frequency / $zero)}]
        }
        lappend rows [list $frequency [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return $rows
}

# Measure a list of rows of frequency, real and imaginary
proc measure {rows} {
    set columns {{} {} {}}
    foreach row $rows {
        foreach index {0 1 2} {
            lset columns $index end+1 [lindex $row $index]
        }
    }
    ::phasemargin::measure {*}$columns
}

test phasemargin-onepole-1 {a single pole gives 90 degrees at the gain-bandwidth} -body {
    set result [measure [loop 1000 1e3]]
    list [format %.1f [dict get $result margin]] [format %.3g [dict get $result crossing]] \
        [format %.1f [dict get $result gain]]
} -result {90.1 1e+06 1000.0}

test phasemargin-twopole-1 {a second pole at the crossing gives 45 degrees} -body {
    set result [measure [loop [expr {sqrt(2) * hypot(1, 1e3)}] {1e3 1e6}]]
    list [format %.1f [dict get $result margin]] [format %.3g [dict get $result crossing]]
} -result {45.1 1e+06}

test phasemargin-twopole-2 {the pole order does not matter} -body {
    set result [measure [loop [expr {sqrt(2) * hypot(1, 1e3)}] {1e6 1e3}]]
    format %.1f [dict get $result margin]
} -result 45.1

test phasemargin-wrap-1 {a phase beyond -180 degrees is unwrapped to a negative margin} -body {
    set result [measure [loop [expr {1 / cos(70 * acos(-1) / 180) ** 3}] {1e3 1e3 1e3}]]
    list [expr {abs([dict get $result margin] + 30) < 0.3}] [format %.3g [dict get $result crossing]]
} -result [list 1 [format %.3g [expr {1e3 * tan(70 * acos(-1) / 180)}]]]

test phasemargin-first-1 {the first of two crossings is taken} -body {
    set result [measure [loop 1000 {1e3 300e6 300e6} {3e6 3e6}]]
    expr {[dict get $result crossing] > 1e6 && [dict get $result crossing] < 1.3e6}
} -result 1

test phasemargin-file-1 {an ngspice wrdata file of a first-order network} -body {
    lassign [cli phasemargin.tcl [file join $cases rc_loop.txt]] code output
    list $code [format %.1f [figure $output phase_margin_deg]] [format %.3g [figure $output crossing_hz]] \
        [format %.2f [figure $output low_frequency_gain_db]]
} -result {0 95.7 1.58e+06 20.00}

test phasemargin-fail-1 {a loop gain that starts below 1 fails} -body {
    cli phasemargin.tcl [table low.txt {frequency real(t) imag(t)} [loop 0.5 1e3]]
} -match glob -result {1 *starts at 0.5, not above 1*}

test phasemargin-fail-2 {a loop gain that never crosses 1 fails} -body {
    cli phasemargin.tcl [table high.txt {frequency real(t) imag(t)} [loop 1e12 1e3]]
} -match glob -result {1 *never falls through 1*}

test phasemargin-fail-3 {positive feedback fails} -body {
    set rows [lmap row [loop 1000 1e3] {list [lindex $row 0] [expr {-[lindex $row 1]}] [expr {-[lindex $row 2]}]}]
    cli phasemargin.tcl [table positive.txt {frequency real(t) imag(t)} $rows]
} -match glob -result {1 *not positive at low frequency*}

test phasemargin-fail-4 {a garbled file fails} -body {
    cli phasemargin.tcl [file join $cases garbled_field.txt] -frequency time -real residue -imag residue
} -match glob -result {1 *not a number*}

test phasemargin-fail-5 {a complex column named twice must be named by part} -body {
    cli phasemargin.tcl [table twice.txt {frequency t t} [loop 1000 1e3]] -real t -imag t
} -match glob -result {1 *column t appears 2 times*}

test phasemargin-fail-6 {a missing file fails} -body {
    cli phasemargin.tcl [file join [temporaryDirectory] absent.txt]
} -match glob -result {1 *no such file*}

test phasemargin-fail-7 {a single point fails} -body {
    cli phasemargin.tcl [table single.txt {frequency real(t) imag(t)} {{10 100 0}}]
} -match glob -result {1 *too few points*}

test phasemargin-fail-8 {a falling frequency fails} -body {
    cli phasemargin.tcl [table falling.txt {frequency real(t) imag(t)} [lreverse [loop 1000 1e3]]]
} -match glob -result {1 *positive and rising*}

cleanupTests
