# Tests of the shared-slope segment fit

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts linfit.tcl]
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

# Make the stage-1 residue 2 vin - d Vref / 2 at five points a segment
proc residues {} {
    set rows {}
    foreach {segment centre} {-1 -0.4 0 0 1 0.4} {
        foreach step {-2 -1 0 1 2} {
            set vin [expr {$centre + 0.05 * $step}]
            lappend rows [list $vin [expr {2 * $vin - $segment * 0.6}] $segment]
        }
    }
    return $rows
}

# Fit a list of rows of vin, residue and segment
proc fitrows {rows} {
    set columns {{} {} {}}
    foreach row $rows {
        foreach index {0 1 2} {
            lset columns $index end+1 [lindex $row $index]
        }
    }
    ::linfit::fit {*}$columns
}

# Raise the middle point of one segment, which leaves the slope alone
proc bump {rows segment volts} {
    set index [expr {5 * ($segment + 1) + 2}]
    lset rows $index 1 [expr {[lindex $rows $index 1] + $volts}]
    return $rows
}

test linfit-exact-1 {straight segments of one slope fit exactly} -body {
    set result [fitrows [residues]]
    list [expr {[dict get $result deviation] < 1e-12}] [format %.6f [dict get $result slope]] \
        [format %.3f [dict get $result intercepts 1]] [format %.3f [dict get $result intercepts -1]]
} -result {1 2.000000 -0.600 0.600}

test linfit-bend-1 {a symmetric bend leaves a known deviation} -body {
    set rows {}
    foreach vin {-0.1 -0.05 0 0.05 0.1} {
        lappend rows [list $vin [expr {2 * $vin + 4e-3 * abs($vin) / 0.1}] 0]
    }
    set result [fitrows $rows]
    list [format %.6f [expr {1e3 * [dict get $result deviation]}]] [format %.6f [dict get $result slope]]
} -result {2.400000 2.000000}

test linfit-bend-2 {a bump in one segment shifts only that intercept} -body {
    set result [fitrows [bump [residues] 1 5e-3]]
    list [format %.6f [expr {1e3 * [dict get $result deviation]}]] \
        [format %.6f [expr {1e3 * ([dict get $result intercepts 1] + 0.6)}]]
} -result {4.000000 1.000000}

test linfit-slope-1 {segments of different slopes share one fitted slope} -body {
    set rows [lmap row [residues] {
        lassign $row vin residue segment
        if {$segment == 1} {
            set residue [expr {$residue + 0.02 * ($vin - 0.4)}]
        }
        list $vin $residue $segment
    }]
    set result [fitrows $rows]
    list [format %.6f [dict get $result slope]] [format %.4f [expr {1e3 * [dict get $result deviation]}]]
} -result {2.006667 1.3333}

test linfit-worst-1 {the larger bump wins when it comes last} -body {
    set result [fitrows [bump [bump [residues] -1 2.5e-3] 1 5e-3]]
    list [format %.6f [expr {1e3 * [dict get $result deviation]}]] [dict get $result worst]
} -result {4.000000 12}

test linfit-worst-2 {the larger bump wins when it comes first} -body {
    set result [fitrows [bump [bump [residues] -1 5e-3] 1 2.5e-3]]
    list [format %.6f [expr {1e3 * [dict get $result deviation]}]] [dict get $result worst]
} -result {4.000000 2}

test linfit-cli-1 {the command prints millivolts and the slope} -body {
    set path [table bump.txt {v(vin) residue d} [bump [residues] 0 -5e-3]]
    lassign [cli linfit.tcl $path -vin v(vin) -segment d] code output
    list $code [format %.4f [figure $output linearity_mv]] [format %.4f [figure $output slope]]
} -result {0 4.0000 2.0000}

test linfit-fail-1 {a missing file fails} -body {
    cli linfit.tcl [file join [temporaryDirectory] absent.txt]
} -match glob -result {1 *no such file*}

test linfit-fail-2 {a missing column fails} -body {
    cli linfit.tcl [table nosegment.txt {vin residue} {{0 0} {0.1 0.2} {0.2 0.4}}]
} -match glob -result {1 *no column segment*}

test linfit-fail-3 {a segment other than -1, 0 or +1 fails} -body {
    cli linfit.tcl [table badsegment.txt {vin residue segment} {{0 0 0} {0.1 0.2 0} {0.2 0.4 2} {0.3 0.6 2}}]
} -match glob -result {1 *segment 2.0 is not*}

test linfit-fail-4 {a segment of one point fails} -body {
    cli linfit.tcl [table lonely.txt {vin residue segment} {{0 0 0} {0.1 0.2 0} {0.4 0.2 1}}]
} -match glob -result {1 *at least 2*}

test linfit-fail-5 {a ragged row fails} -body {
    cli linfit.tcl [file join $cases ragged_row.txt]
} -match glob -result {1 *2 fields under 3 names*}

test linfit-fail-6 {a file without data fails} -body {
    cli linfit.tcl [file join $cases header_only.txt] -vin frequency -residue real(t) -segment imag(t)
} -match glob -result {1 *no data under the names*}

cleanupTests
