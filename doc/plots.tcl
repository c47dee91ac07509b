# Datasheet curves

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib wrdata.tcl]
if {$argc != 2} {
    puts stderr "usage: tclsh doc/plots.tcl RECORD_FOLDER VALUES_CSV"
    exit 2
}
lassign $argv records values
set records [file normalize $records]
set work [file join $root build plots]
file mkdir $work
set corners {tt ss_cold ff_hot}
set colours {tt "#1f77b4" ss_cold "#2ca02c" ff_hot "#d62728"}

# Write columns of numbers for gnuplot
proc write_columns {path columns} {
    set channel [open $path w]
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        puts $channel [join [lmap column $columns {lindex $column $index}] " "]
    }
    close $channel
}

# Run gnuplot on a script
proc plot {name text} {
    global work
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    puts "plots: $name"
    exec gnuplot $path
}

set header {set terminal pngcairo size 640,400 font "sans,10"
set grid
set key top left
set termoption noenhanced}

# Transfer curve around the calibrated point
set lines {}
foreach corner $corners {
    set data [wrdata::read [file join $records $corner transfer.txt]]
    write_columns [file join $work transfer_$corner.txt] \
        [list [wrdata::vector $data v(th)] [wrdata::vector $data v(vout)]]
    lappend lines "\"$work/transfer_$corner.txt\" using 1:2 with lines lw 2 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
}
plot transfer "$header
set output \"$root/doc/transfer.png\"
set xlabel \"Temperature difference of the hot pnp (°C)\"
set ylabel \"VOUT (V)\"
set xrange \[-1:1\]
set yrange \[0:2\]
plot [join $lines ", "]"

# Residual over seeds and corners
set channel [open $values r]
set text [read $channel]
close $channel
set found 0
foreach corner $corners {
    set points($corner) {}
}
foreach line [lrange [split $text "\n"] 1 end] {
    if {![regexp {^residual,(\S+) delta_t=(\S+) sample (\d+),([^,]+),C,} $line -> corner delta_t sample value]} {
        continue
    }
    if {![info exists points($corner)] || ![string is double -strict $value]} {
        error "plots: cannot read residual line '$line'"
    }
    lappend points($corner) [list [expr {$delta_t + 0.25 * ([lsearch $corners $corner] - 1)}] $value]
    incr found
}
if {$found == 0} {
    error "plots: no residual rows in $values"
}
set lines {}
foreach corner $corners {
    set path [file join $work residual_$corner.txt]
    set channel [open $path w]
    foreach point $points($corner) {
        puts $channel [join $point " "]
    }
    close $channel
    lappend lines "\"$path\" using 1:2 with points pt 7 ps 0.8 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
}
lappend lines "0.2 with lines dt 2 lw 1.5 lc rgb \"black\" title \"limit\"" "0.1 with lines dt 4 lw 1.5 lc rgb \"#808080\" title \"stretch\""
plot residual "$header
set output \"$root/doc/residual.png\"
set key top right
set xlabel \"Temperature difference at calibration (°C), corners side by side\"
set ylabel \"Residual (°C)\"
set xrange \[-7:7\]
set xtics (\"-5\" -5, \"0\" 0, \"+5\" 5)
set yrange \[0:0.25\]
plot [join $lines ", "]"

# Power-step replay
set lines {}
foreach corner $corners {
    set data [wrdata::read [file join $records $corner replay.txt]]
    set times [lmap time [wrdata::vector $data time] {expr {$time * 1e6}}]
    write_columns [file join $work replay_$corner.txt] [list $times [wrdata::vector $data v(vout)]]
    lappend lines "\"$work/replay_$corner.txt\" using 1:2 with lines lw 2 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
}
plot replay "$header
set output \"$root/doc/replay.png\"
set key bottom right
set xlabel \"Time (µs)\"
set ylabel \"VOUT (V)\"
set label 1 \"6.78 mW\" at 60,0.5 center
set label 2 \"6.35 mW\" at 260,0.5 center
set label 3 \"7.15 mW\" at 460,0.5 center
set yrange \[0.4:1.1\]
plot [join $lines ", "]"
