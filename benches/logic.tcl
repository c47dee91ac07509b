# Calibration logic benches

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {sensorbench modelparams logicbench} {
    source [file join $root lib $library.tcl]
}
set folder [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]]
file mkdir $folder

# Run the reset test in Icarus alone
set image [file join $folder vr_cal_reset_tb.vvp]
puts "logic: compiling the reset test"
exec iverilog -g2012 -o $image [file join $root rtl vr_cal.sv] [file join $root benches vr_cal_reset_tb.sv]
set output [exec vvp -n $image 2>@1]
puts $output
if {[catch {logicbench::reset_counts $output} counts]} {
    puts stderr "logic: $counts"
    exit 1
}
set unknowns [dict get $counts reset_unknowns]
set wake_failures [dict get $counts wake_failures]
set select_failures [dict get $counts select_failures]

# Model at the typical corner, as the model bench takes it from the block benches
set vdd 1.8
set vref 0.9
set rth 0.12
set model [dict create slope_hot 1.7965e-3 slope_ref 1.7965e-3 gain 708.7 tau 1.142e-6 r_out 144.3e3 \
    lsb 200.79e-6 vlin_lo 0.349 vlin_hi 1.482 r_on 1409]

# Shorten the thermal time constants to 1 us, so that a step of the hot blocks'
# power settles within one clock period and a case can move the threshold
# between two searches. Both hot blocks take the same power, and the pairs
# differ in their offsets alone.
dict set model tau_th 1e-6
dict set model slope_hot2 [dict get $model slope_hot]
dict set model slope_ref2 [dict get $model slope_ref]
dict set model tau_th2 1e-6
set slope [dict get $model slope_hot]
set lsb [dict get $model lsb]

# Compile the logic and the model into the run folder
puts "logic: compiling vr_cal for d_cosim and the model for OSDI"
set cosim [sensorbench::compile_logic $folder]
set osdi [file join $folder vr_sensor.osdi]
exec openvaf [file join $root model vr_sensor.va] -o $osdi >@ stdout 2>@ stderr

# Offset that puts the search's threshold exactly half a code above the trim
# value, so that no decision falls near VREF
proc centred_offset {delta_t trim} {
    global slope lsb
    return [expr {$slope * $delta_t - ($trim + 0.5 - 127.5) * $lsb}]
}

# Offset that leaves the threshold where it falls for a temperature difference,
# moved by less than half a code to the middle between two trim values
proc nudged_offset {delta_t offset} {
    global slope lsb
    set threshold [expr {127.5 + ($slope * $delta_t - $offset) / $lsb}]
    if {$threshold <= 1 || $threshold >= 255} {
        return $offset
    }
    return [centred_offset $delta_t [expr {int(floor($threshold))}]]
}

# Offset of the second pair that puts its threshold 40 codes from the first
# pair's, on the side away from the nearer end of the range, so that a search
# finished on the wrong pair shows in many bits
proc distant_offset {delta_t offset} {
    global slope lsb
    set trim [modelparams::predict_trim [expr {$slope * $delta_t - $offset}] $lsb]
    set codes [expr {$trim > 127 ? 40 : -40}]
    return [expr {$offset + $codes * $lsb}]
}

# Piecewise-linear level that is high between each pair of times
proc pulses {windows} {
    global vdd
    set points [list 0 0]
    foreach {from to} $windows {
        lappend points $from 0 [expr {$from + 1e-9}] $vdd $to $vdd [expr {$to + 1e-9}] 0
    }
    lappend points 1 0
    return "pwl([join $points " "])"
}

# Deck of one case: the logic through d_cosim, the model through OSDI
proc case_deck {case} {
    global root vdd vref rth model osdi cosim
    set half [expr {$vdd / 2.0}]
    set parameters [dict merge $model [dict create offset [dict get $case offset] offset2 [dict get $case offset2]]]
    set power_points [list 0 [expr {[dict get $case delta_t] / $rth}]]
    foreach {time delta_t} [dict get $case steps] {
        lappend power_points $time [lindex $power_points end] [expr {$time + 1e-9}] [expr {$delta_t / $rth}]
    }
    lappend power_points 1 [lindex $power_points end]
    set inputs {dsel dpd dwh7 dwh6 dwh5 dwh4 dwh3 dwh2 dwh1 dwh0 dwl7 dwl6 dwl5 dwl4 dwl3 dwl2 dwl1 dwl0}
    lappend inputs dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dload dcmp dstart drst dclk
    set levels [sensorbench::levels [dict get $case win_lo] [dict get $case win_hi] [dict get $case code_in]]
    set reset_points [list 0 0 1e-6 0 1.001e-6 $vdd]
    foreach {from to} [dict get $case resets] {
        lappend reset_points $from $vdd [expr {$from + 1e-9}] 0 $to 0 [expr {$to + 1e-9}] $vdd
    }
    lappend reset_points 1 $vdd
    set lines [list "Varith logic case [dict get $case name]" \
        ".control" "pre_osdi $osdi" ".endc" \
        ".include [file join $root model vr_sensor_model.spice]" "" \
        "vdd vdd 0 $vdd" "vref vref_source 0 $vref" "rref vref_source vref 1k" \
        "vp p 0 pwl([join $power_points " "])" "vlow low 0 0" "vhigh high 0 $vdd" ""]

    # Clock the logic on a square wave, or on LCLK as the sensor makes it from
    # its short CLK pulse with a kit nor2 that PD holds low
    if {[dict get $case gated]} {
        set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
        lappend lines ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".include $cells" \
            "vclk clk_source 0 pulse(0 $vdd 5u 1n 1n 0.5u 10u)" "rclk clk_source clk 1k" \
            "xlogicclk clk pd 0 0 vdd vdd lclk sky130_fd_sc_hd__nor2_1" "cwire_lclk lclk 0 20f"
        set logic_clock lclk
    } else {
        lappend lines "vclk clk_source 0 pulse(0 $vdd 5u 1n 1n 5u 10u)" "rclk clk_source clk 1k"
        set logic_clock clk
    }
    lappend lines \
        "vrst rst_n 0 pwl([join $reset_points " "])" \
        "vstart start 0 [pulses [dict get $case starts]]" \
        "vload load 0 [pulses [dict get $case loads]]" \
        "vpd pd 0 [pulses [dict get $case power_downs]]" \
        "vsel sel 0 [pulses [dict get $case selects]]" ""

    # Hold the comparator's input at mid-supply where the case asks for an unknown.
    # Only this bridge has a band that reads as unknown, because a clock passing
    # through such a band would give Icarus two rising edges.
    if {[llength [dict get $case unknown]] == 2} {
        lassign [dict get $case unknown] from to
        lappend lines "bcmp cmp_logic 0 v = (time > $from && time < $to) ? $half : v(cmp)"
    } else {
        lappend lines "bcmp cmp_logic 0 v = v(cmp)"
    }
    lappend lines \
        "aadc \[$levels load\] \[[lrange $inputs 2 26]\] to_logic" \
        "acmp \[cmp_logic\] \[dcmp\] to_logic_unknown" \
        "actl \[sel pd start rst_n $logic_clock\] \[dsel dpd dstart drst dclk\] to_logic" \
        ".model to_logic adc_bridge(in_low=$half in_high=$half)" \
        ".model to_logic_unknown adc_bridge(in_low=[expr {0.3 * $vdd}] in_high=[expr {0.7 * $vdd}])" \
        "alogic \[$inputs\] \[dmsel dwin ddone dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0\] search" \
        ".model search d_cosim simulation=\"ivlng\" sim_args=\[\"./$cosim\"\]" \
        "adac \[dmsel dwin ddone dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0\]\
            \[msel win done c7 c6 c5 c4 c3 c2 c1 c0 d7 d6 d5 d4 d3 d2 d1 d0\] from_logic" \
        ".model from_logic dac_bridge(out_low=0 out_high=$vdd out_undef=$half)" "" \
        "xsensor vdd 0 vref d7 d6 d5 d4 d3 d2 d1 d0 done cmp vout p th msel p th2 vr_sensor_model_pairs\
            rth=$rth rth2=$rth [modelparams::instance $parameters]" \
        "cload vout 0 50p" "rload vout 0 10meg" "" \
        ".control" "set num_threads=1" \
        "tran 0.1u [dict get $case end] 0 0.5u" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata case.txt v(msel) v(win) v(done) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)\
            v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xsensor.vo)" \
        ".endc" ".end"
    return [join $lines "\n"]
}

# Expected outputs once a search on a pair (0 the first, 1 the second) ends:
# trim, code, the window flag and the pair select. The offset is that pair's.
proc expect_search {delta_t offset win_lo win_hi {pair 0}} {
    global slope lsb
    set trim [modelparams::predict_trim [expr {$slope * $delta_t - $offset}] $lsb]
    set code [expr {$trim - 128}]
    set inside [expr {$code >= $win_lo && $code <= $win_hi}]
    return [dict create trim [logicbench::bits $trim] code [logicbench::bits $code] done 1 win $inside msel $pair]
}

# Build one case with its checks. SEL stays low unless the case raises it, and
# the second pair sits 40 codes from the first unless the case places it.
proc make_case {name delta_t offset args} {
    set case [dict create name $name delta_t $delta_t offset $offset win_lo -100 win_hi 100 \
        code_in 0 starts {2e-6 8e-6} resets {} loads {} power_downs {} selects {} unknown {} steps {} \
        end 90e-6 checks {} gated 0]
    foreach {key value} $args {
        dict set case $key $value
    }
    if {![dict exists $case offset2]} {
        dict set case offset2 [distant_offset $delta_t $offset]
    }
    return $case
}

set cases {}
set stored -37

# Sweep the temperature difference, offset near zero
foreach delta_t {-5 -2 0 2 5} {
    set offset [nudged_offset $delta_t 0]
    set done [expect_search $delta_t $offset -100 100]
    lappend cases [make_case sweep_$delta_t $delta_t $offset checks [list 83e-6 {done 0} 88e-6 $done]]
}

# Offsets of either sign, and both ends of the range
foreach {name delta_t offset} {offset_low 0 -5e-3 offset_high 0 5e-3 end_low -20 0 end_high 20 0} {
    set offset [nudged_offset $delta_t $offset]
    lappend cases [make_case $name $delta_t $offset checks [list 88e-6 [expect_search $delta_t $offset -100 100]]]
}

# Both window edges, with a window that spans zero
foreach {name code} {below_window -21 window_low -20 window_high 30 above_window 31} {
    set offset [centred_offset 0 [expr {$code + 128}]]
    lappend cases [make_case $name 0 $offset win_lo -20 win_hi 30 \
        checks [list 88e-6 [expect_search 0 $offset -20 30]]]
}

# Load a stored code after a search
set offset [nudged_offset 0 0]
lappend cases [make_case load 0 $offset win_lo -40 win_hi 30 code_in $stored \
    loads {92e-6 98e-6} end 100e-6 \
    checks [list 88e-6 [expect_search 0 $offset -40 30] \
        99e-6 [dict create trim [logicbench::bits [expr {$stored + 128}]] code [logicbench::bits $stored] done 1 win 1]]]

# Start again in the middle of a search, after the threshold has moved, so that
# bits left from the first search would show
set offset [nudged_offset 5 0]
lappend cases [make_case restart -5 $offset starts {2e-6 8e-6 42e-6 48e-6} steps {40e-6 5} end 130e-6 \
    checks [list 88e-6 {done 0} 123e-6 {done 0} 128e-6 [expect_search 5 $offset -100 100]]]

# Start while done is high after a load, with the threshold moved by exactly
# 20 codes so that both searches end half a code from a decision
set offset [nudged_offset 0 0]
set moved [expr {20 * $lsb / $slope}]
lappend cases [make_case start_after_load 0 $offset win_lo -40 win_hi 30 code_in $stored \
    loads {92e-6 98e-6} starts {2e-6 8e-6 102e-6 108e-6} steps [list 100e-6 $moved] end 190e-6 \
    checks [list 88e-6 [expect_search 0 $offset -40 30] \
        99e-6 [dict create code [logicbench::bits $stored] done 1] \
        107e-6 {done 0} 183e-6 {done 0} 188e-6 [expect_search $moved $offset -40 30]]]

# Reset in the middle of a search, then start
set offset [nudged_offset -2 0]
lappend cases [make_case reset -2 $offset starts {2e-6 8e-6 52e-6 58e-6} resets {41e-6 43e-6} end 140e-6 \
    checks [list 42e-6 [dict create trim 10000000 code 00000000 done 0 win 0] \
        133e-6 {done 0} 138e-6 [expect_search -2 $offset -100 100]]]

# Unknown comparator input at the decision of bit 5, then a new search. The
# unknown must reach that bit alone, which shows that it arrived.
set offset [nudged_offset 5 0]
set expected [expect_search 5 $offset -100 100]
set partial [string replace [dict get $expected trim] 2 2 x]
lappend cases [make_case unknown 5 $offset starts {2e-6 8e-6 92e-6 98e-6} unknown {31e-6 39e-6} end 180e-6 \
    checks [list 88e-6 [dict create done 1 trim $partial trim_mask 11100000] \
        178e-6 $expected]]

# Power down in the middle of a search while the threshold moves, then start
# at the seventh edge after pd falls
set offset [nudged_offset 5 0]
set asleep [dict create trim 10000000 code 00000000 done 0 win 0 msel 0]
lappend cases [make_case power_down -2 $offset power_downs {41e-6 62e-6} steps {50e-6 5} \
    starts {2e-6 8e-6 122e-6 128e-6} end 210e-6 \
    checks [list 42e-6 $asleep 61e-6 $asleep 88e-6 {trim 10000000 done 0} 118e-6 {trim 10000000 done 0} \
        203e-6 {done 0} 208e-6 [expect_search 5 $offset -100 100]]]

# Start at the first edge after pd falls, which the wake-up time ignores, then
# at the seventh
set offset [nudged_offset 2 0]
lappend cases [make_case start_after_power_down 2 $offset power_downs {0.5e-6 11e-6} \
    starts {12e-6 18e-6 72e-6 78e-6} end 160e-6 \
    checks [list 6e-6 $asleep 28e-6 {trim 10000000 done 0} 68e-6 {trim 10000000 done 0} \
        153e-6 {done 0} 158e-6 [expect_search 2 $offset -100 100]]]

# Time of the logic's k-th clock edge after PD falls in the gated cases, at
# CLK's falls
proc gated_edge {index} {
    return [expr {15.5e-6 + 10e-6 * $index}]
}

# Start windows across the gated edges from first to last, none before PD falls
proc every_period {fall first last} {
    set windows {}
    for {set index $first} {$index <= $last} {incr index} {
        set edge [gated_edge $index]
        lappend windows [expr {max($edge - 4e-6, $fall + 0.1e-6)}] [expr {$edge + 3e-6}]
    }
    return $windows
}

# Wake-up on the sensor's gated clock. PD falling while CLK is low raises LCLK
# as the reset releases, and that edge counts towards the wake-up time, so start
# is ignored at the first five CLK falls after PD. Falling while CLK is high,
# PD leaves start ignored at six. Start is pulsed at every period: up to the
# last ignored edge, then once more two periods later, or up to the first
# edge taken.
foreach {phase fall ignored delta_t} {clk_low 21e-6 5 2 clk_high 25.2e-6 6 -2} {
    set offset [nudged_offset $delta_t 0]
    set expected [expect_search $delta_t $offset -100 100]
    set first_bit "[string index [dict get $expected trim] 0]1000000"
    set late [expr {$ignored + 3}]
    set done_edge [gated_edge [expr {$late + 8}]]
    lappend cases [make_case wake_${phase}_ignored $delta_t $offset gated 1 power_downs [list 0.5e-6 $fall] \
        starts [concat [every_period $fall 1 $ignored] [every_period $fall $late $late]] \
        end [expr {$done_edge + 4.5e-6}] \
        checks [list [expr {$fall - 1e-6}] $asleep \
            [expr {[gated_edge [expr {$ignored + 1}]] + 2e-6}] {trim 10000000 done 0} \
            [expr {[gated_edge [expr {$ignored + 2}]] + 2e-6}] {trim 10000000 done 0} \
            [expr {$done_edge - 2e-6}] {done 0} [expr {$done_edge + 2e-6}] $expected]]
    set taken [expr {$ignored + 1}]
    set done_edge [gated_edge [expr {$taken + 8}]]
    lappend cases [make_case wake_${phase}_taken $delta_t $offset gated 1 power_downs [list 0.5e-6 $fall] \
        starts [every_period $fall 1 $taken] end [expr {$done_edge + 4.5e-6}] \
        checks [list [expr {$fall - 1e-6}] $asleep \
            [expr {[gated_edge $taken] + 2e-6}] {trim 10000000 done 0} \
            [expr {[gated_edge [expr {$taken + 1}]] + 2e-6}] [dict create trim $first_bit done 0] \
            [expr {$done_edge - 2e-6}] {done 0} [expr {$done_edge + 2e-6}] $expected]]
}

# Check the pair select with the pairs' thresholds tens of codes apart, so that
# a search finished on the wrong pair, or a held code beside the wrong pair,
# shows in the code, the window flag and msel.

# Raise SEL after bit 6 of a search on the first pair, which must end on that
# pair. The next start takes SEL high, and SEL falls after bit 6 of that search,
# which must end on the second pair. A search that followed SEL would end at
# code 0, then at -1, both inside the window.
set offset [centred_offset 0 160]
set offset2 [centred_offset 0 110]
set first [expect_search 0 $offset -24 24 0]
set second [expect_search 0 $offset2 -24 24 1]
lappend cases [make_case select_mid_search 0 $offset offset2 $offset2 win_lo -24 win_hi 24 \
    starts {2e-6 8e-6 92e-6 98e-6} selects {27e-6 117e-6} end 180e-6 \
    checks [list 24e-6 {msel 0} 28e-6 {msel 0} 83e-6 {done 0} 88e-6 $first \
        99e-6 {msel 1 done 0} 118e-6 {msel 1} 173e-6 {done 0} 178e-6 $second]]

# Change SEL while done is high after a search on the second pair, with the
# clock running. The code, done and msel must hold.
set offset [centred_offset 2 70]
set offset2 [centred_offset 2 185]
set held [expect_search 2 $offset2 -100 100 1]
lappend cases [make_case select_while_done 2 $offset offset2 $offset2 \
    selects {0.5e-6 90e-6 120e-6 140e-6} end 160e-6 \
    checks [list 88e-6 $held 118e-6 $held 138e-6 $held 158e-6 $held]]

# Load with SEL high, then low, on the load's edge, and change SEL 1 us after
# each edge while load is still high. Each load holds the stored code beside
# the pair selected at its edge.
set offset [nudged_offset 0 0]
set stored_code [logicbench::bits $stored]
lappend cases [make_case select_on_load 0 $offset win_lo -40 win_hi 30 code_in $stored \
    loads {92e-6 98e-6 112e-6 118e-6} selects {92e-6 96e-6 116e-6 130e-6} end 130e-6 \
    checks [list 88e-6 [expect_search 0 $offset -40 30 0] \
        99e-6 [dict create code $stored_code done 1 win 1 msel 1] \
        108e-6 [dict create code $stored_code done 1 msel 1] \
        119e-6 [dict create code $stored_code done 1 win 1 msel 0] \
        128e-6 [dict create code $stored_code done 1 msel 0]]]

# Start and load on one edge with SEL high after a search on the first pair.
# Start wins, takes SEL and searches the second pair.
set offset [nudged_offset -2 0]
set offset2 [distant_offset -2 $offset]
lappend cases [make_case select_start_and_load -2 $offset offset2 $offset2 code_in $stored \
    starts {2e-6 8e-6 92e-6 98e-6} loads {92e-6 98e-6} selects {92e-6 98e-6} end 180e-6 \
    checks [list 88e-6 [expect_search -2 $offset -100 100 0] 99e-6 {trim 10000000 done 0 msel 1} \
        173e-6 {done 0} 178e-6 [expect_search -2 $offset2 -100 100 1]]]

# Power down in a search on the second pair, with SEL high throughout. PD drops
# msel, the start at the first edge after PD falls is ignored with its SEL, the
# start at the seventh edge takes it, and a reset drops msel again.
set offset [nudged_offset 5 0]
set offset2 [distant_offset 5 $offset]
lappend cases [make_case select_power_down 5 $offset offset2 $offset2 power_downs {41e-6 62e-6} \
    starts {2e-6 8e-6 63e-6 68e-6 122e-6 128e-6} selects {0.5e-6 216e-6} resets {211e-6 213e-6} end 216e-6 \
    checks [list 38e-6 {msel 1 done 0} 42e-6 $asleep 61e-6 $asleep 70e-6 {trim 10000000 done 0 msel 0} \
        118e-6 {trim 10000000 done 0 msel 0} 203e-6 {done 0 msel 1} \
        208e-6 [expect_search 5 $offset2 -100 100 1] 212e-6 $asleep]]

# Run every case and compare each check
if {$wake_failures > 0} {
    puts "logic: FAILED $wake_failures wake-up checks of the reset test"
}
if {$select_failures > 0} {
    puts "logic: FAILED $select_failures select checks of the reset test"
}
set failures [expr {$wake_failures + $select_failures}]
set checks 0
set vectors {msel win done c7 c6 c5 c4 c3 c2 c1 c0 d7 d6 d5 d4 d3 d2 d1 d0}
foreach case $cases {
    set name [dict get $case name]
    set case_folder [file join $folder $name]
    file mkdir $case_folder
    file copy -force [file join $folder $cosim] $case_folder
    spicerun::run [sensorbench::write $case_folder case.sp [case_deck $case]]
    set data [wrdata::read [file join $case_folder case.txt]]
    set times [wrdata::vector $data time]
    foreach {at expected} [dict get $case checks] {
        set read [dict create]
        foreach vector $vectors {
            dict set read $vector [logicbench::sample $times [wrdata::vector $data v($vector)] $at]
        }
        set outputs [dict create \
            trim [logicbench::word [lmap bit {d7 d6 d5 d4 d3 d2 d1 d0} {dict get $read $bit}] $vdd] \
            code [logicbench::word [lmap bit {c7 c6 c5 c4 c3 c2 c1 c0} {dict get $read $bit}] $vdd] \
            done [logicbench::level [dict get $read done] $vdd] \
            win [logicbench::level [dict get $read win] $vdd] \
            msel [logicbench::level [dict get $read msel] $vdd]]
        foreach output {trim code done win msel} {
            if {![dict exists $expected $output]} {
                continue
            }
            incr checks
            set want [dict get $expected $output]
            set got [dict get $outputs $output]
            if {$output in {trim code}} {
                set mask [expr {[dict exists $expected ${output}_mask] ? [dict get $expected ${output}_mask] : "11111111"}]
                set difference [logicbench::compare $got $want $mask]
            } else {
                set difference [expr {$got eq $want ? "" : "read $got, expected $want"}]
            }
            set at_us [format %.0f [expr {$at * 1e6}]]
            if {$difference eq ""} {
                puts "logic: $name at $at_us us, $output $got as expected"
            } else {
                puts "logic: FAILED $name at $at_us us, $output $difference"
                incr failures
            }
        }
    }
}

puts "logic: $checks checks in [llength $cases] cases"
puts "reset_unknowns = $unknowns"
puts "failures = $failures"
