# Tests of the code-error fit

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts codefit.tcl]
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

# Quantize a differential voltage to 8 bits
proc quantize {vin} {
    expr {min(255, max(0, int(floor($vin / $::codefit::lsb + 128))))}
}

# Make a ramp over the full scale, ten points a code, clear of every threshold
proc ramp {} {
    set inputs {}
    for {set step 0} {$step < 2560} {incr step} {
        lappend inputs [expr {(($step + 0.5) / 10.0 - 128) * $::codefit::lsb}]
    }
    return $inputs
}

# Sample the -0.5 dBFS sine at 13/64 of 20 MS/s, late by delay
proc sine {delay} {
    set amplitude [expr {0.6 * 10 ** (-0.5 / 20)}]
    set rows {}
    for {set index 0} {$index < 64} {incr index} {
        set edge [expr {$index / 20e6}]
        set late [expr {$edge + $delay}]
        set code [quantize [lindex [::codefit::sine [list $late] $amplitude 4.0625e6 0 0] 0]]
        lappend rows [list $edge $late $code]
    }
    return $rows
}

test codefit-ideal-1 {an ideal quantizer has no code error} -body {
    set inputs [ramp]
    set result [::codefit::fit $inputs [lmap vin $inputs {quantize $vin}]]
    list [dict get $result error] [expr {abs([dict get $result gain] - 1) < 1e-3}] \
        [expr {abs([dict get $result offset] - 127.5) < 0.01}]
} -result {0 1 1}

test codefit-gain-1 {a gain of two is fitted, not counted as error} -body {
    set inputs [lmap vin [ramp] {expr {$vin / 2}}]
    set result [::codefit::fit $inputs [lmap vin $inputs {quantize [expr {2 * $vin}]}]]
    list [dict get $result error] [format %.2f [dict get $result gain]]
} -result {0 2.00}

test codefit-clip-1 {clipped codes stay out of the fit and match the clamp} -body {
    set inputs [lmap vin [ramp] {expr {1.25 * $vin}}]
    set result [::codefit::fit $inputs [lmap vin $inputs {quantize $vin}]]
    list [dict get $result error] [expr {abs([dict get $result gain] - 1) < 1e-3}] \
        [expr {[dict get $result fitted] < [dict get $result points]}]
} -result {0 1 1}

test codefit-worst-1 {the larger of two bad codes wins, larger one last} -body {
    set inputs [ramp]
    set codes [lmap vin $inputs {quantize $vin}]
    lset codes 100 [expr {[lindex $codes 100] + 2}]
    lset codes 2400 [expr {[lindex $codes 2400] - 3}]
    set result [::codefit::fit $inputs $codes]
    list [dict get $result error] [dict get $result worst]
} -result {3 2400}

test codefit-worst-2 {the larger of two bad codes wins, larger one first} -body {
    set inputs [ramp]
    set codes [lmap vin $inputs {quantize $vin}]
    lset codes 100 [expr {[lindex $codes 100] + 3}]
    lset codes 2400 [expr {[lindex $codes 2400] - 2}]
    set result [::codefit::fit $inputs $codes]
    list [dict get $result error] [dict get $result worst]
} -result {3 100}

# An integer code error of 1 can come from the fit alone, because the fitted line
# moves a sample that lies close to a threshold, so the late-time case allows 1.
test codefit-delay-1 {a sine sampled 0.4 ns late fits when given the late times} -body {
    set path [table late.txt {time code} [lmap row [sine 0.4e-9] {lrange $row 1 2}]]
    lassign [cli codefit.tcl $path -frequency 4.0625e6 -amplitude [expr {0.6 * 10 ** (-0.5 / 20)}]] code output
    list $code [expr {[figure $output code_error_lsb] <= 1}] [expr {[figure $output code_residual_lsb] < 1}]
} -result {0 1 1}

test codefit-delay-2 {the same codes against the clock-edge times fail} -body {
    set path [table edge.txt {time code} [lmap row [sine 0.4e-9] {list [lindex $row 0] [lindex $row 2]}]]
    lassign [cli codefit.tcl $path -frequency 4.0625e6 -amplitude [expr {0.6 * 10 ** (-0.5 / 20)}]] code output
    list $code [expr {[figure $output code_error_lsb] > 1}] [expr {[figure $output code_residual_lsb] > 1}]
} -result {0 1 1}

test codefit-column-1 {vin and code columns by name} -body {
    set inputs [ramp]
    set rows [lmap vin $inputs {list [expr {$vin * 1.001}] [quantize $vin]}]
    set path [table named.txt {v(vin) d} $rows]
    lassign [cli codefit.tcl $path -vin v(vin) -code d] code output
    list $code [figure $output code_error_lsb] [format %.3f [figure $output gain]]
} -result {0 0 0.999}

test codefit-fail-1 {a missing file fails} -body {
    cli codefit.tcl [file join [temporaryDirectory] absent.txt]
} -match glob -result {1 *no such file*}

test codefit-fail-2 {a missing column fails} -body {
    cli codefit.tcl [table nocode.txt {vin codes} {{0.1 150} {0.2 170} {0.3 190}}]
} -match glob -result {1 *no column code*}

test codefit-fail-3 {a non-numeric field fails} -body {
    cli codefit.tcl [file join $cases nan_field.txt]
} -match glob -result {1 *not a number: nan*}

test codefit-fail-4 {too few unclipped codes fail} -body {
    cli codefit.tcl [table few.txt {vin code} {{-0.7 0} {0.1 150} {0.7 255}}]
} -match glob -result {1 *too few*}

test codefit-fail-5 {a code off the 8-bit scale fails} -body {
    cli codefit.tcl [table wide.txt {vin code} {{0.1 150} {0.2 170} {0.3 290} {0.4 210}}]
} -match glob -result {1 *not an integer from 0 to 255*}

test codefit-fail-6 {a constant input cannot be fitted} -body {
    cli codefit.tcl [table flat.txt {vin code} {{0.1 150} {0.1 151} {0.1 150} {0.1 151}}]
} -match glob -result {1 *does not vary*}

test codefit-fail-7 {a sine without its frequency fails} -body {
    cli codefit.tcl [table sineonly.txt {time code} {{0 128} {1e-9 130} {2e-9 132}}] -amplitude 0.5
} -match glob -result {1 *-frequency needs a number*}

test codefit-fail-8 {an unknown option fails} -body {
    cli codefit.tcl [table plain.txt {vin code} {{0.1 150} {0.2 170} {0.3 190}}] -gain 2
} -match glob -result {1 *unknown option -gain*}

cleanupTests
