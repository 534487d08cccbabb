# Gate range of the bias bench: every regulated gate at least 0.1 V inside its rail

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wrdata.tcl]

# Read the printed margins from the run log and report the smallest
proc gate_margin {path} {
    if {![file isfile $path]} {
        error "no run log at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set smallest {}
    foreach gate {vbh vbl vch vcl} {
        set found [regexp -all -inline "\n${gate}_margin_v\\s*=\\s*(\\S+)" $text]
        if {![llength $found]} {
            error "the run log has no ${gate}_margin_v"
        }
        set value [lindex $found end]
        if {![::wrdata::finite $value]} {
            error "${gate}_margin_v is '$value', not a number"
        }
        puts "$gate: [format %.3f $value] V inside its rail"
        if {$smallest eq {} || $value < $smallest} {
            set smallest $value
        }
    }
    return $smallest
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::wrdata::main [info script] {
        set margin [gate_margin [file join $::env(SIGNOFF_DIR) run.log]]
        ::wrdata::report gate_margin_v $margin
        if {$margin < 0.1} {
            error "a regulated gate sits [format %.3f $margin] V from its rail, under 0.1 V"
        }
    }
}
