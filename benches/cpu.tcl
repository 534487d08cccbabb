# CPU time of a bench run, from ngspice's resource report

# Add up the reports
# ngspice's reset clears the analysis time, so a deck that resets between analyses prints a
# report after each one, and every other deck prints one at its end.
proc cpu_seconds {path} {
    if {![file exists $path]} {
        error "no run log at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]
    if {![llength $times]} {
        error "the run log has no resource report (the deck must print 'rusage all')"
    }
    set total 0.0
    foreach {line seconds} $times {
        if {![string is double -strict $seconds]} {
            error "a resource report gives '$seconds' seconds, not a number"
        }
        set total [expr {$total + $seconds}]
    }
    return $total
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cpu_seconds [file join $::env(SIGNOFF_DIR) run.log]} seconds]} {
        puts stderr "cpu.tcl: $seconds"
        exit 1
    }
    puts "cpu_s = [format %.1f $seconds]"
}
