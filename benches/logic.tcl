# Calibration logic benches

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]]
file mkdir $folder

# Run the reset test in Icarus alone
set image [file join $folder vr_cal_reset_tb.vvp]
puts "logic: compiling the reset test"
exec iverilog -g2012 -o $image [file join $root rtl vr_cal.sv] [file join $root benches vr_cal_reset_tb.sv]
set output [exec vvp -n $image 2>@1]
puts $output
if {![regexp -line {^reset_unknowns = (\d+)$} $output -> unknowns]} {
    puts stderr "logic: the reset test printed no count of unknown bits"
    exit 1
}
