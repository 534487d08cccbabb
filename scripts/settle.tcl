# Settling error against a leakage-corrected final value

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::settle {}

# Fit a line over from <= t <= to, returning its slope and its value at from
proc ::settle::line {times values from to} {
    set count 0
    set st 0.0; set sv 0.0; set stt 0.0; set stv 0.0
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        set t [expr {$time - $from}]
        incr count
        set st [expr {$st + $t}]
        set sv [expr {$sv + $value}]
        set stt [expr {$stt + $t * $t}]
        set stv [expr {$stv + $t * $value}]
    }
    if {$count < 3} {
        error "only $count points from [format %g $from] to [format %g $to] s"
    }
    set spread [expr {$count * $stt - $st * $st}]
    if {$spread <= 0} {
        error "no spread in time from [format %g $from] to [format %g $to] s"
    }
    set slope [expr {($count * $stv - $st * $sv) / $spread}]
    set start [expr {($sv - $slope * $st) / $count}]
    list $slope $start
}

# Find the first window whose slope agrees with the next one's
proc ::settle::leakage {times values start width relative absolute} {
    set last [tcl::mathfunc::max {*}$times]
    set slopes {}
    set starts {}
    for {set from $start} {$from + $width <= $last * (1 + 1e-12)} {set from [expr {$from + $width}]} {
        lassign [line $times $values $from [expr {$from + $width}]] slope value
        lappend slopes $slope
        lappend starts [list $from $value]
    }
    if {[llength $slopes] < 2} {
        error "the record ends at [format %g $last] s, too short for two windows of [format %g $width] s from [format %g $start] s"
    }
    for {set index 0} {$index < [llength $slopes] - 1} {incr index} {
        set this [lindex $slopes $index]
        set next [lindex $slopes $index+1]
        set tolerance [expr {$relative * max(abs($this), abs($next)) + $absolute}]
        if {abs($this - $next) <= $tolerance} {
            lassign [lindex $starts $index] from value
            return [dict create slope $this from $from value $value window $index]
        }
    }
    error "no two successive windows agree in slope ([join [lmap slope $slopes {format %.3g $slope}] {, }] V/s)"
}

# Interpolate the residue at one time
proc ::settle::at {times values time} {
    set previous {}
    foreach t $times value $values {
        if {$t >= $time} {
            if {$previous eq {} || $t == $time} {
                return $value
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($value - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $value]
    }
    error "no data at [format %g $time] s"
}

# Measure the largest distance from the extended leakage line over from <= t <= to.
# Two slopes agree within 2 % of the larger plus 20 V/s (0.02 mV/us). A pure ramp
# passes, while the slopes of an exponential tail fall by e from one 200 ns window
# to the next, so a tail is taken as leakage only once its slope is below about
# 0.03 mV/us and adds about 0.05 mV at 22 ns.
proc ::settle::measure {times values args} {
    set options [dict merge {start 100e-9 width 200e-9 from 20e-9 to 22e-9 relative 0.02 absolute 20} $args]
    dict with options {}
    if {[llength $times] != [llength $values]} {
        error "columns of unequal length"
    }
    if {$from > $to} {
        error "window from [format %g $from] s ends before it starts"
    }
    set previous -inf
    foreach time $times {
        if {$time <= $previous} {
            error "time does not increase at [format %g $time] s"
        }
        set previous $time
    }
    if {[lindex $times 0] > $from} {
        error "the record starts after [format %g $from] s"
    }

    set final [leakage $times $values $start $width $relative $absolute]
    set slope [dict get $final slope]
    set origin [dict get $final from]
    set base [dict get $final value]

    # Take the bounds by interpolation, then every sample between them
    set points [list [list $from [at $times $values $from]] [list $to [at $times $values $to]]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend points [list $time $value]
        }
    }
    set error 0.0
    set worst $from
    foreach point $points {
        lassign $point time value
        set distance [expr {abs($value - ($base + $slope * ($time - $origin)))}]
        if {$distance > $error} {
            set error $distance
            set worst $time
        }
    }
    dict create error $error worst $worst slope $slope window $origin \
        final [expr {$base + $slope * ($to - $origin)}]
}

proc ::settle::run {argv} {
    set defaults {time time residue residue start 100e-9 width 200e-9 from 20e-9 to 22e-9 relative 0.02 absolute 20}
    lassign [::wrdata::arguments $argv $defaults] path options
    set table [::wrdata::load $path]
    set times [::wrdata::column $table [dict get $options time]]
    set values [::wrdata::column $table [dict get $options residue]]
    set settings {}
    foreach name {start width from to relative absolute} {
        dict set settings $name [::wrdata::number $options $name]
    }

    set result [measure $times $values {*}$settings]
    ::wrdata::report error_mv [expr {1e3 * [dict get $result error]}]
    ::wrdata::report worst_ns [expr {1e9 * [dict get $result worst]}]
    ::wrdata::report leakage_mv_per_us [expr {1e-3 * [dict get $result slope]}]
    ::wrdata::report line_from_ns [expr {1e9 * [dict get $result window]}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::wrdata::main [info script] {::settle::run $::argv}
}
