# CPU time of a bench run, from ngspice's resource report

# Take the last report, which counts every analysis of the run
proc cpu_seconds {path} {
    if {![file exists $path]} {
        error "no run log at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]
    if {![llength $times]} {
        error "the run log has no resource report (the deck must end with 'rusage all')"
    }
    set seconds [lindex $times end]
    if {![string is double -strict $seconds]} {
        error "the last resource report gives '$seconds' seconds, not a number"
    }
    return $seconds
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cpu_seconds [file join $::env(SIGNOFF_DIR) run.log]} seconds]} {
        puts stderr "cpu.tcl: $seconds"
        exit 1
    }
    puts "cpu_s = [format %.1f $seconds]"
}
