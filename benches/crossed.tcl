# Crossed-corner runs

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set config signoff/crossed/varinga_crossed.toml
set benches {residue cmfb settling clockgen sleep strongarm flash subadc bootstrap loop bias startup}
set corners {ss_cold_high ff_hot_low ss_passives_bcs ff_passives_wcs tt_passives_wcs}
set jobs 2
set outdir build/crossed

# Read the options
foreach {option value} $argv {
    switch -- $option {
        -benches { set benches $value }
        -corners { set corners $value }
        -jobs { set jobs $value }
        -out { set outdir $value }
        default {
            puts stderr "usage: tclsh benches/crossed.tcl ?-benches LIST? ?-corners LIST? ?-jobs N? ?-out DIR?"
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
    puts stderr "crossed.tcl: -jobs must be 1 or 2, since the machine is shared"
    exit 2
}

# Keep one thread a run
set ::env(OMP_NUM_THREADS) 1
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# Queue the longest benches first
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set total [llength $queue]
set started 0
set running 0
set failed {}
set summary {}
file mkdir $outdir

# Start the next run of the queue
proc start_next {} {
    global queue started running total config outdir
    if {![llength $queue]} {
        return
    }
    set queue [lassign $queue item]
    lassign $item bench corner
    incr started
    incr running
    set out [file join $outdir ${bench}_$corner]
    set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $out]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0 -buffering line
    set ::text($channel) {}
    set ::begin($channel) [clock seconds]
    fileevent $channel readable [list collect $channel $bench $corner $out]
    puts "\[$started/$total\] start $bench at $corner"
    flush stdout
}

# Gather a run's output and judge it at its end
proc collect {channel bench corner out} {
    global running failed summary
    append ::text($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel}]} {
        set status failed
        if {[regexp -line {^row \S+, missed} $::text($channel)]} {
            set status missed
        }
        lappend failed "$bench $corner ($status)"
    }
    set seconds [expr {[clock seconds] - $::begin($channel)}]
    file mkdir $out
    set log [open [file join $out sim.log] w]
    puts -nonewline $log $::text($channel)
    close $log

    # Print the figures and the verdict of each row
    puts "== $bench at $corner: $status after $seconds s (log in $out/sim.log)"
    foreach line [split $::text($channel) \n] {
        if {[regexp {^(\S+ \S+( \S+=\S+)*: |row |Error|error)} $line]} {
            puts "   $line"
        }
    }
    flush stdout
    set cpu -
    regexp {cpu_s=([0-9.]+)} $::text($channel) -> cpu
    lappend summary [list $bench $corner $status $seconds $cpu]
    unset ::text($channel) ::begin($channel)
    incr running -1
    start_next
    if {!$running} {
        set ::done 1
    }
}

# Run the queue
for {set slot 0} {$slot < $jobs} {incr slot} {
    start_next
}
if {$running} {
    vwait ::done
}

# Report every run
puts "== crossed corners, [llength $summary] runs"
foreach entry $summary {
    lassign $entry bench corner status seconds cpu
    puts [format "%-10s %-16s %-7s %6d s wall, cpu_s %s" $bench $corner $status $seconds $cpu]
}
if {[llength $failed]} {
    puts "FAILED: [join $failed {, }]"
    exit 1
}
puts "every run finished"
