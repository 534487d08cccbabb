# Code error after best-fit gain and offset

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::codefit {
    variable lsb [expr {1.2 / 256}]
}

# Compute the sine input at each time, phase in degrees
proc ::codefit::sine {times amplitude frequency phase offset} {
    set pi [expr {acos(-1)}]
    lmap time $times {
        expr {$offset + $amplitude * sin(2 * $pi * $frequency * $time + $phase * $pi / 180)}
    }
}

# Fit code = gain * vin / lsb + offset, then compare with the ideal quantizer
proc ::codefit::fit {inputs codes} {
    variable lsb
    if {[llength $inputs] != [llength $codes]} {
        error "[llength $inputs] inputs against [llength $codes] codes"
    }
    foreach code $codes {
        if {$code < 0 || $code > 255 || abs($code - round($code)) > 1e-6} {
            error "code $code is not an integer from 0 to 255"
        }
    }

    # Sum over the codes that are not clipped
    set count 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach input $inputs code $codes {
        if {$code <= 0 || $code >= 255} {
            continue
        }
        set x [expr {$input / $lsb}]
        incr count
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $code}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $code}]
    }
    if {$count < 3} {
        error "too few unclipped codes to fit ($count)"
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 1e-12 * $count * $sxx} {
        error "the input does not vary, so no gain can be fitted"
    }
    set gain [expr {($count * $sxy - $sx * $sy) / $spread}]
    set offset [expr {($sy - $gain * $sx) / $count}]

    # Find the largest distance from the ideal code and from the fitted line
    set error 0
    set residual 0.0
    set worst -1
    set index 0
    foreach input $inputs code $codes {
        set line [expr {$gain * $input / $lsb + $offset}]
        set ideal [expr {min(255, max(0, round($line)))}]
        set distance [expr {abs(round($code) - $ideal)}]
        if {$distance > $error || $worst < 0} {
            set error $distance
            set worst $index
        }
        if {$code > 0 && $code < 255} {
            set residual [expr {max($residual, abs($code - $line))}]
        }
        incr index
    }
    dict create error $error residual $residual gain $gain offset $offset \
        points [llength $codes] fitted $count worst $worst
}

proc ::codefit::run {argv} {
    lassign [::wrdata::arguments $argv {
        vin vin code code time time amplitude {} frequency {} phase 0 offset 0
    }] path options
    set table [::wrdata::load $path]
    set codes [::wrdata::column $table [dict get $options code]]

    # Take the input from the vin column, or from the sine at each time
    if {[dict get $options frequency] eq "" && [dict get $options amplitude] eq ""} {
        set inputs [::wrdata::column $table [dict get $options vin]]
    } else {
        foreach name {amplitude frequency phase offset} {
            set $name [::wrdata::number $options $name]
        }
        set times [::wrdata::column $table [dict get $options time]]
        set inputs [sine $times $amplitude $frequency $phase $offset]
    }

    set result [fit $inputs $codes]
    ::wrdata::report code_error_lsb [dict get $result error]
    ::wrdata::report code_residual_lsb [dict get $result residual]
    ::wrdata::report gain [dict get $result gain]
    ::wrdata::report offset [dict get $result offset]
    ::wrdata::report points [dict get $result points]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::wrdata::main [info script] {::codefit::run $::argv}
}
