# VO error at the comparator's decision after saturating trials

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
source [file join $root lib decision.tcl]
sensorbench::begin decision

set path [sensorbench::dtemp_path $netlist]

# Read CLK's high time
set width_text ""
if {[info exists ::env(SIGNOFF_CLK_HIGH_US)]} {
    set width_text $::env(SIGNOFF_CLK_HIGH_US)
}
set width [decision::pulse_width $width_text]
set width_us [format %.6g [expr {$width * 1e6}]]
puts "decision: CLK high for $width_us us of its 10 us period"

# Find the trim just above VREF by a DC search, then read VO there and one code up
set control [list "alter $path = $delta_t" {*}[sensorbench::search_control $vdd $sensorbench::vref] "alter vdone = 0"]
lappend control "op" "let result = v(xsensor.vo)" "echo RESULT vo_trim \$&result"
lappend control "let trial = trim + 1" {*}[sensorbench::set_bits trial] \
    "op" "let result = v(xsensor.vo)" "echo RESULT vo_next \$&result"
set log [spicerun::run [sensorbench::write $folder search.sp [sensorbench::hold_deck $settings 128 {} $control 0]]]
set found [spicerun::results $log {trim vo_trim vo_next}]
set trim [expr {int([dict get $found trim])}]
if {$trim < 1 || $trim > 254} {
    error "decision: the DC search ended at trim $trim, at an end of the range"
}
set step [expr {[dict get $found vo_trim] - [dict get $found vo_next]}]
if {$step <= 0} {
    error "decision: one code up raised VO by [expr {-$step}] V"
}
puts [format "decision: trim %d, VO %.4f V, one code up %.4f V" $trim [dict get $found vo_trim] [dict get $found vo_next]]

# Trials: the trim to 10 us, the floor (255) for one period, the trim from
# 20 us, the ceiling (0) from 50 us for one period, one code up from 60 us.
# Each trial starts at CLK's falling edge, one pulse width after its rising
# edge, as the logic sets it, and the comparator decides on the trials at the
# rising edges at 30 and 70 us.
set schedule [list 0 $trim 10e-6 255 20e-6 $trim 50e-6 0 60e-6 [expr {$trim + 1}]]
set stop [format %.6g [expr {71.5 + $width_us}]]
set lines [list "Varith VO at the decision after saturating trials" [sensorbench::common $settings] ""]
lappend lines "* Clock through 1 kOhm, high for $width_us us every 10 us from 10 us" \
    "vclk clk_source 0 pulse(0 $vdd 10u 1n 1n ${width_us}u 10u)" "rclk clk_source clk 1k" \
    "" "* Done low, pair 1 selected" "vdone done 0 0" "vmsel msel 0 0" "" "* Trim bits"
foreach bit {7 6 5 4 3 2 1 0} {
    set points {}
    set previous {}
    foreach {time value} $schedule {
        set level [expr {(($value >> $bit) & 1) ? $vdd : 0}]
        if {$previous ne "" && $level != $previous} {
            lappend points [format %.9g [expr {$time + $width}]] $previous \
                [format %.9g [expr {$time + $width + 1e-9}]] $level
        } elseif {$previous eq ""} {
            lappend points 0 $level
        }
        set previous $level
    }
    lappend lines "vd$bit d$bit 0 pwl([join $points " "])"
}
lappend lines "" "* Gear integration, because trapezoidal integration rings on the saturating edges" \
    ".option method=gear" "" ".control" "set num_threads=1" "alter $path = $delta_t" \
    "tran 20n ${stop}u 0 0.2u" \
    "meas tran vo_after_floor find v(xsensor.vo) at=29.999u" \
    "meas tran vo_after_ceiling find v(xsensor.vo) at=69.999u" \
    "meas tran cmp_rise when v(cmp)=[expr {$vdd / 2}] rise=1 from=29.9u" \
    "meas tran cmp_fall when v(cmp)=[expr {$vdd / 2}] fall=1 from=69.9u" \
    "meas tran lclk_first when v(lclk)=[expr {$vdd / 2}] rise=1 from=29.9u" \
    "meas tran lclk_second when v(lclk)=[expr {$vdd / 2}] rise=1 from=69.9u" \
    "echo RESULT vo_after_floor \$&vo_after_floor" "echo RESULT vo_after_ceiling \$&vo_after_ceiling" \
    "echo RESULT cmp_rise \$&cmp_rise" "echo RESULT cmp_fall \$&cmp_fall" \
    "echo RESULT lclk_first \$&lclk_first" "echo RESULT lclk_second \$&lclk_second" \
    "set wr_singlescale" "set wr_vecnames" "wrdata decision.txt v(xsensor.vo)" \
    ".endc" ".end"
set log [spicerun::run [sensorbench::write $folder decision.sp [join $lines "\n"]]]
set measured [spicerun::results $log {vo_after_floor vo_after_ceiling cmp_rise cmp_fall lclk_first lclk_second}]
set waves [wrdata::read [file join $folder decision.txt]]
set time [wrdata::vector $waves time]
set vo [wrdata::vector $waves v(xsensor.vo)]

# Check that the trials reached the floor and the ceiling
set floor [tcl::mathfunc::min {*}[lmap t $time v $vo {expr {$t >= 15e-6 && $t <= 20e-6 ? $v : 1e9}}]]
set ceiling [tcl::mathfunc::max {*}[lmap t $time v $vo {expr {$t >= 55e-6 && $t <= 60e-6 ? $v : -1e9}}]]
if {$floor > 0.3 || $ceiling < $vdd - 0.5} {
    error [format "decision: the trials reached only %.3f V and %.3f V, not the floor and the ceiling" $floor $ceiling]
}

# Each decision must reach CMP soon after its edge and before LCLK rises at CLK's fall
dict with measured {}
set margin [decision::margin [list 30e-6 $cmp_rise $lclk_first 70e-6 $cmp_fall $lclk_second] $width]
set errors [decision::errors [dict get $found vo_trim] [dict get $found vo_next] $vo_after_floor $vo_after_ceiling]

puts [format "clk_high_us = %s" $width_us]
puts [format "vo_floor_v = %.4f" $floor]
puts [format "vo_ceiling_v = %.4f" $ceiling]
puts [format "step_v = %.5f" [dict get $errors step]]
puts [format "floor_error_step = %.4f" [dict get $errors floor]]
puts [format "ceiling_error_step = %.4f" [dict get $errors ceiling]]
puts [format "decision_error_step = %.4f" [dict get $errors worst]]
puts [format "logic_margin_ns = %.3f" [expr {1e9 * $margin}]]
puts [format "cpu_s = %.1f" [measure::cpu_s]]
