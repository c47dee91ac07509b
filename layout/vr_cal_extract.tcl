# vr_cal extraction

set gds [file normalize build/flow/results/sky130hd/vr_cal/base/6_final.gds]
set work [file normalize build/layout/vr_cal_ext]
set netlist [file normalize build/layout/vr_cal.spice]

# Stop with a message and a non-zero status
proc fail {message} {
    puts "vr_cal: $message"
    exit 1
}

# Read the routed block
if {![file readable $gds]} {
    fail "no routed layout $gds, run the flow first"
}
crashbackups stop
drc off
file delete -force $work $netlist
file mkdir $work
gds read $gds
if {[cellname list exists vr_cal] eq 0} {
    fail "$gds holds no cell vr_cal"
}
load vr_cal
select top cell
expand

# Extract capacitance only, flat, with the work files in their own folder
cd $work
extract do local
extract no resistance
extract do aliases
extract all

# Check that every logic cell came with its layout. The flow's GDS takes them
# from the kit's cell library, and a cell that came without one would extract
# to nothing and leave its outputs floating.
set cells 0
foreach ext [glob -nocomplain -directory $work sky130_fd_sc_hd__*.ext] {
    set cell [file rootname [file tail $ext]]
    if {[regexp {__(fill|tapvpwrvgnd)_} $cell]} {
        continue
    }
    set channel [open $ext r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^device } $text]} {
        fail "$cell has no devices in $gds"
    }
    incr cells
}
if {$cells == 0} {
    fail "no kit logic cell was extracted from $gds"
}
puts "vr_cal: $cells kit cells with devices"

# Write the netlist with every coupling capacitor that is not zero
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0.0001
ext2spice format ngspice
ext2spice -p $work -o $netlist
if {![file exists $netlist] || [file size $netlist] == 0} {
    fail "ext2spice wrote no $netlist"
}
puts "vr_cal: wrote $netlist"
quit -noprompt
