# Per-segment best-fit lines of one shared slope

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::linfit {}

# Fit residue = slope * vin + intercept(segment), one slope for all segments
proc ::linfit::fit {inputs residues segments} {
    if {[llength $inputs] != [llength $residues] || [llength $inputs] != [llength $segments]} {
        error "columns of unequal length"
    }

    # Group the points by decision
    set groups [dict create]
    foreach input $inputs residue $residues segment $segments {
        if {abs($segment - round($segment)) > 1e-9 || abs($segment) > 1} {
            error "segment $segment is not -1, 0 or +1"
        }
        dict lappend groups [expr {int(round($segment))}] [list $input $residue]
    }

    # Use centred sums for the shared slope
    set sxx 0.0
    set sxy 0.0
    set means [dict create]
    dict for {segment points} $groups {
        if {[llength $points] < 2} {
            error "segment $segment has [llength $points] point, at least 2 are needed"
        }
        set mx 0.0
        set my 0.0
        foreach point $points {
            lassign $point x y
            set mx [expr {$mx + $x}]
            set my [expr {$my + $y}]
        }
        set mx [expr {$mx / [llength $points]}]
        set my [expr {$my / [llength $points]}]
        dict set means $segment [list $mx $my]
        foreach point $points {
            lassign $point x y
            set sxx [expr {$sxx + ($x - $mx) ** 2}]
            set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        }
    }
    if {$sxx <= 0} {
        error "the input does not vary within any segment"
    }
    set slope [expr {$sxy / $sxx}]

    # Find the intercepts and the largest deviation
    set intercepts [dict create]
    dict for {segment mean} $means {
        lassign $mean mx my
        dict set intercepts $segment [expr {$my - $slope * $mx}]
    }
    set deviation 0.0
    set worst -1
    set index 0
    foreach input $inputs residue $residues segment $segments {
        set line [expr {$slope * $input + [dict get $intercepts [expr {int(round($segment))}]]}]
        set distance [expr {abs($residue - $line)}]
        if {$worst < 0 || $distance > $deviation} {
            set deviation $distance
            set worst $index
        }
        incr index
    }
    dict create slope $slope intercepts $intercepts deviation $deviation worst $worst
}

proc ::linfit::run {argv} {
    lassign [::wrdata::arguments $argv {vin vin residue residue segment segment}] path options
    set table [::wrdata::load $path]
    set inputs [::wrdata::column $table [dict get $options vin]]
    set residues [::wrdata::column $table [dict get $options residue]]
    set segments [::wrdata::column $table [dict get $options segment]]

    set result [fit $inputs $residues $segments]
    ::wrdata::report linearity_mv [expr {1e3 * [dict get $result deviation]}]
    ::wrdata::report slope [dict get $result slope]
    foreach {segment name} {-1 minus 0 zero 1 plus} {
        if {[dict exists $result intercepts $segment]} {
            ::wrdata::report intercept_${name}_v [dict get $result intercepts $segment]
        }
    }
    ::wrdata::report points [llength $inputs]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::wrdata::main [info script] {::linfit::run $::argv}
}
