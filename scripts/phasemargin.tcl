# Phase margin from a loop-gain AC run

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::phasemargin {}

# Find the crossing of |T| = 1 and the margin there, T positive at low frequency
proc ::phasemargin::measure {frequencies reals imaginaries} {
    set count [llength $frequencies]
    if {$count != [llength $reals] || $count != [llength $imaginaries]} {
        error "columns of unequal length"
    }
    if {$count < 2} {
        error "too few points ($count)"
    }
    set previous 0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "frequency must be positive and rising, found [format %g $frequency] Hz after [format %g $previous] Hz"
        }
        set previous $frequency
    }

    # Unwrap the phase, in degrees
    set pi [expr {acos(-1)}]
    set magnitudes {}
    set phases {}
    set last {}
    foreach real $reals imaginary $imaginaries {
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "the loop gain is zero"
        }
        set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
        if {$last ne {}} {
            set phase [expr {$phase - 360 * round(($phase - $last) / 360.0)}]
        }
        lappend magnitudes $magnitude
        lappend phases $phase
        set last $phase
    }

    set gain [lindex $magnitudes 0]
    if {$gain <= 1} {
        error "the loop gain starts at [format %.4g $gain], not above 1"
    }
    if {abs([lindex $phases 0]) >= 90} {
        error "the loop gain is not positive at low frequency (phase [format %.1f [lindex $phases 0]] deg)"
    }

    # Interpolate the first fall through 1 on log frequency
    for {set index 0} {$index < $count - 1} {incr index} {
        set above [lindex $magnitudes $index]
        set below [lindex $magnitudes $index+1]
        if {$above >= 1 && $below < 1} {
            set share [expr {log($above) / (log($above) - log($below))}]
            set low [lindex $frequencies $index]
            set high [lindex $frequencies $index+1]
            set crossing [expr {$low * ($high / $low) ** $share}]
            set phase [expr {[lindex $phases $index] + $share * ([lindex $phases $index+1] - [lindex $phases $index])}]
            return [dict create margin [expr {180 + $phase}] crossing $crossing gain $gain]
        }
    }
    error "|T| never falls through 1 up to [format %g [lindex $frequencies end]] Hz"
}

proc ::phasemargin::run {argv} {
    lassign [::wrdata::arguments $argv {frequency frequency real real(t) imag imag(t)}] path options
    set table [::wrdata::load $path]
    set frequencies [::wrdata::column $table [dict get $options frequency]]
    set reals [::wrdata::column $table [dict get $options real]]
    set imaginaries [::wrdata::column $table [dict get $options imag]]

    set result [measure $frequencies $reals $imaginaries]
    ::wrdata::report phase_margin_deg [dict get $result margin]
    ::wrdata::report crossing_hz [dict get $result crossing]
    ::wrdata::report low_frequency_gain [dict get $result gain]
    ::wrdata::report low_frequency_gain_db [expr {20 * log10([dict get $result gain])}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::wrdata::main [info script] {::phasemargin::run $::argv}
}
