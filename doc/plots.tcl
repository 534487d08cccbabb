# Datasheet plots from a signoff run
#
# Usage: tclsh doc/plots.tcl RUN_FOLDER ?PLOT ...?, where RUN_FOLDER holds the spec folders of
# a run (build/signoff/varinga/spec). Writes doc/plots/PLOT.png through gnuplot.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches converter.tcl]

proc need {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    return $path
}

proc gnuplot {script} {
    set channel [open "|gnuplot" w]
    puts $channel $script
    close $channel
}

proc residue {spec out} {
    set data [need [file join $spec residue typical residue.txt]]
    puts "plotting [file tail $out] from $data"
    gnuplot [subst {
        set terminal pngcairo size 640,400 font ",10"
        set output "$out"
        set xlabel "input (V differential)"
        set ylabel "stage-1 residue (V differential)"
        set key top left
        set grid
        plot "$data" every ::1 using 1:(\$3 < 0 ? \$2 : 1/0) with linespoints title "d1 = -1", \\
             "$data" every ::1 using 1:(\$3 == 0 ? \$2 : 1/0) with linespoints title "d1 = 0", \\
             "$data" every ::1 using 1:(\$3 > 0 ? \$2 : 1/0) with linespoints title "d1 = +1"
    }]
}

proc settling {spec out} {
    set folder [need [file join $spec settling typical]]
    puts "plotting [file tail $out] from $folder"
    set plots {}
    foreach index {0 1 2 3 4 5} {
        set start [string trim [read [set channel [open [need [file join $folder start_$index]]]]]][close $channel]
        set data [need [file join $folder settle_$index]]
        lappend plots "\"$data\" every ::1 using ((\$1 - $start) * 1e9):2 with lines title \"record $index\""
    }
    gnuplot [subst {
        set terminal pngcairo size 640,400 font ",10"
        set output "$out"
        set xlabel "time from the rise of the amplify phase (ns)"
        set ylabel "stage-1 residue (V differential)"
        set xrange \[0:30\]
        set key outside right
        set grid
        plot [join $plots ", "]
    }]
}

proc sine {spec out} {
    set folder [need [file join $spec sine typical]]
    set edges [::wrdata::load [need [file join $folder edges.txt]]]
    set times [::wrdata::column $edges time]
    set inputs [::wrdata::column $edges vin]
    set codes [codes_at [read_codes [file join $folder dout.txt]] $times]
    set table [file join [file dirname $out] sine_codes.tmp]
    set channel [open $table w]
    foreach time $times input $inputs code $codes {
        puts $channel "[expr {$time * 1e9}] $input $code"
    }
    close $channel
    puts "plotting [file tail $out] from $folder"
    gnuplot [subst {
        set terminal pngcairo size 640,400 font ",10"
        set output "$out"
        set xlabel "sampling instant (ns)"
        set ylabel "code"
        set y2label "input (V differential)"
        set y2tics
        set ytics nomirror
        set grid
        plot "$table" using 1:3 with points pt 7 title "dout", \\
             "$table" using 1:2 axes x1y2 with lines title "input at the sampling instant"
    }]
    file delete $table
}

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh doc/plots.tcl RUN_FOLDER ?residue settling sine?"
    exit 1
}
set spec [lindex $argv 0]
set names [lrange $argv 1 end]
if {![llength $names]} {
    set names {residue settling sine}
}
set out [file join $root doc plots]
file mkdir $out
foreach name $names {
    if {$name ni {residue settling sine}} {
        puts stderr "unknown plot $name"
        exit 1
    }
    $name $spec [file join $out $name.png]
}
