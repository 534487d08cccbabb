# Settling error over the inputs of the settling bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settle.tcl]

proc report_worst {folder} {
    set files [lsort -dictionary [glob -nocomplain -directory $folder settle_*]]
    if {[llength $files] != 6} {
        error "expected 6 settling records in $folder, found [llength $files]"
    }
    set worst 0.0
    foreach path $files {
        set index [string range [file tail $path] 7 end]

        # Read the rise of the amplify phase, then the record relative to it
        set stamp [file join $folder start_$index]
        if {![file exists $stamp]} {
            error "no amplify-phase time for record $index"
        }
        set start [string trim [read [set channel [open $stamp]]]][close $channel]
        if {![string is double -strict $start]} {
            error "amplify-phase time of record $index is '$start'"
        }
        set table [::wrdata::load $path]
        set columns [dict get $table names]
        set times [lmap time [::wrdata::column $table [lindex $columns 0]] {expr {$time - $start}}]
        set values [::wrdata::column $table [lindex $columns 1]]

        set result [::settle::measure $times $values]
        set error [expr {1e3 * [dict get $result error]}]
        puts "settle_$index: [format %.3f $error] mV, line from [format %.0f [expr {1e9 * [dict get $result window]}]] ns"
        set worst [expr {max($worst, $error)}]
    }
    ::wrdata::report error_mv $worst
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::wrdata::main [info script] {report_worst $::env(SIGNOFF_DIR)}
}
