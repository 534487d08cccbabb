# Phase margins of the loop bench at mid-swing and at both ends

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts phasemargin.tcl]

# Measure one loop record, failing where it is missing or garbled
proc margin {folder stage point} {
    set path [file join $folder loop${stage}_$point]
    set table [::wrdata::load $path]
    set names [dict get $table names]
    set frequencies [::wrdata::column $table [lindex $names 0]]
    set reals [::wrdata::column $table t${stage}re]
    set imaginaries [::wrdata::column $table t${stage}im]
    return [::phasemargin::measure $frequencies $reals $imaginaries]
}

# Report each point, then the worst of the three as the judged figure
proc report_loops {folder} {
    set points {0 mid 1 high 2 low}
    foreach {stage prefix} {1 {} 2 stage_} {
        set worst {}
        foreach {point label} $points {
            set result [margin $folder $stage $point]
            set value [dict get $result margin]
            puts "loop$stage $label: [format %.2f $value] deg at [format %.3g [dict get $result crossing]] Hz"
            ::wrdata::report ${prefix}phase_margin_${label}_deg $value
            ::wrdata::report ${prefix}crossing_${label}_hz [dict get $result crossing]
            if {$label eq "mid"} {
                ::wrdata::report ${prefix}low_frequency_gain [dict get $result gain]
            }
            if {$worst eq {} || $value < $worst} {
                set worst $value
            }
        }
        ::wrdata::report ${prefix}phase_margin_deg $worst
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::wrdata::main [info script] {report_loops $::env(SIGNOFF_DIR)}
}
