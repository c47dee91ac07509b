# Supply current in power-down

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
source [file join $root lib portmap.tcl]
source [file join $root lib logicbench.tcl]
sensorbench::begin powerdown

# Find the routed logic, extracted from its layout with the kit's cell layouts.
# The kit's cell netlists must not stand in for it, because they carry no
# wiring, capacitors or junction areas and read the clock's current low.
set logic [file join $root build layout vr_cal.spice]
if {![file readable $logic]} {
    error "powerdown: no extracted logic $logic, run make build/layout/vr_cal.spice"
}
if {[file mtime $logic] < [file mtime [file join $root rtl vr_cal.sv]]} {
    error "powerdown: $logic is older than the logic's RTL, run make build/layout/vr_cal.spice"
}

# Connect the logic by port name: the sensor's supply through a zero source
# that reads its share, the sensor's LCLK and PD, its trim, done and pair select
# into D7..D0, DONE and MSEL, and its other inputs at fixed levels (window -100
# to +100, code 0, SEL low)
set map [dict create VDD vdd_logic VSS 0 clk lclk pd pd rst_n vdd start 0 load 0 cmp 0 sel 0 \
    done done in_window in_window msel msel]
set levels [sensorbench::levels -100 100 0]
foreach bus {win_hi win_lo code_in} {
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        dict set map "$bus\[$bit\]" [expr {[lindex $levels 0] eq "high" ? "vdd" : "0"}]
        set levels [lrange $levels 1 end]
    }
}
for {set bit 7} {$bit >= 0} {incr bit -1} {
    dict set map "trim\[$bit\]" d$bit
    dict set map "code\[$bit\]" code$bit
}
set instance [portmap::from_file xlogic $logic vr_cal $map {VDD VSS}]

# PD high from the start and the clock running. The current is taken from a
# transient, because a failed operating point would silently become one.
set lines [list "Varith supply current in power-down" [sensorbench::common $settings] ".include $logic" ""]
lappend lines "* Clock through 1 kOhm, running" \
    "vclk clk_source 0 pulse(0 $vdd 5u 1n 1n 0.5u 10u)" "rclk clk_source clk 1k" "" \
    "* Routed logic on the sensor's supply" "vlogic vdd vdd_logic 0" $instance

# Hold PD high through 1 kOhm
set deck [string map [list "vpd pd 0 dc 0" "vpd pd_source 0 dc $vdd\nrpd pd_source pd 1k"] [join $lines "\n"]]
set control [list ".control" "set num_threads=1" "tran 0.1u 40u 0 0.5u" \
    "meas tran supply_a avg i(vdd) from=20u to=40u" \
    "meas tran logic_a avg i(vlogic) from=20u to=40u" \
    "meas tran vbp find v(xsensor.vbp) at=40u" "meas tran vbn find v(xsensor.vbn) at=40u" \
    "meas tran unit_gate find v(xsensor.xdac.unit_gate) at=40u"]
set results {supply_a logic_a vbp vbn unit_gate}
foreach net {d7 d6 d5 d4 d3 d2 d1 d0 done msel} {
    lappend control "meas tran ${net}_min min v($net) from=20u to=40u" \
        "meas tran ${net}_max max v($net) from=20u to=40u"
    lappend results ${net}_min ${net}_max
}
lappend control {*}[lmap name $results {string cat "echo RESULT $name \$&" $name}] ".endc" ".end"
append deck "\n" [join $control "\n"]
set log [spicerun::run [sensorbench::write $folder powerdown.sp $deck]]
set found [spicerun::results $log $results]

# Refuse a run whose bias did not stop
if {[dict get $found vbp] < $vdd - 0.05 || [dict get $found vbn] > 0.05 || [dict get $found unit_gate] < $vdd - 0.05} {
    error [format "powerdown: PD left VBP at %.3f V, VBN at %.3f V and the unit gates at %.3f V" \
        [dict get $found vbp] [dict get $found vbn] [dict get $found unit_gate]]
}

# Read the logic's outputs, which PD must hold at trim 128 with done and msel low
set bits {d7 d6 d5 d4 d3 d2 d1 d0}
set trim [logicbench::held_value [lmap bit $bits {dict get $found ${bit}_min}] \
    [lmap bit $bits {dict get $found ${bit}_max}] $vdd]
set done_high [dict get $found done_max]
set msel_high [dict get $found msel_max]
puts [format "powerdown: logic outputs trim %d, done %.3f V and msel %.3f V at most" $trim $done_high $msel_high]
if {$trim != 128 || [logicbench::level $done_high $vdd] ne "0" || [logicbench::level $msel_high $vdd] ne "0"} {
    error [format "powerdown: PD left the logic at trim %d with done up to %.3f V and msel up to %.3f V,\
        not trim 128 with done and msel low" $trim $done_high $msel_high]
}

puts [format "vbp_v = %.4f" [dict get $found vbp]]
puts [format "vbn_v = %.4f" [dict get $found vbn]]
puts "logic_trim = $trim"
puts [format "logic_done_v = %.4f" $done_high]
puts [format "logic_msel_v = %.4f" $msel_high]
puts [format "pd_logic_ua = %.5f" [expr {1e6 * [dict get $found logic_a]}]]
puts [format "pd_current_ua = %.5f" [expr {-1e6 * [dict get $found supply_a]}]]
