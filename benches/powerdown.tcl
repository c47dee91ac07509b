# Supply current in power-down

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
sensorbench::begin powerdown

# PD high from the start, the clock running, and the logic's outputs as PD holds
# them (trim 128, done low). The current is taken from a transient, because a
# failed operating point would silently become one.
set lines [list "Varith supply current in power-down" [sensorbench::common $settings] ""]
lappend lines "* Clock through 1 kOhm, running" \
    "vclk clk_source 0 pulse(0 $vdd 5u 1n 1n 0.5u 10u)" "rclk clk_source clk 1k" "" \
    "* Trim 128 and done low" "vdone done 0 0"
foreach bit {7 6 5 4 3 2 1 0} {
    lappend lines "vd$bit d$bit 0 [expr {$bit == 7 ? $vdd : 0}]"
}

# Hold PD high through 1 kOhm
set deck [string map [list "vpd pd 0 dc 0" "vpd pd_source 0 dc $vdd\nrpd pd_source pd 1k"] [join $lines "\n"]]
append deck "\n" [join [list ".control" "set num_threads=1" "tran 0.1u 40u 0 0.5u" \
    "meas tran supply_a avg i(vdd) from=20u to=40u" \
    "meas tran vbp find v(xsensor.vbp) at=40u" "meas tran vbn find v(xsensor.vbn) at=40u" \
    "meas tran unit_gate find v(xsensor.xdac.unit_gate) at=40u" \
    "echo RESULT supply_a \$&supply_a" "echo RESULT vbp \$&vbp" "echo RESULT vbn \$&vbn" \
    "echo RESULT unit_gate \$&unit_gate" ".endc" ".end"] "\n"]
set log [spicerun::run [sensorbench::write $folder powerdown.sp $deck]]
set found [spicerun::results $log {supply_a vbp vbn unit_gate}]

# Refuse a run whose bias did not stop
if {[dict get $found vbp] < $vdd - 0.05 || [dict get $found vbn] > 0.05 || [dict get $found unit_gate] < $vdd - 0.05} {
    error [format "powerdown: PD left VBP at %.3f V, VBN at %.3f V and the unit gates at %.3f V" \
        [dict get $found vbp] [dict get $found vbn] [dict get $found unit_gate]]
}

puts [format "vbp_v = %.4f" [dict get $found vbp]]
puts [format "vbn_v = %.4f" [dict get $found vbn]]
puts [format "pd_current_ua = %.5f" [expr {-1e6 * [dict get $found supply_a]}]]
