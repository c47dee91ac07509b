# Whole-sensor decks for the command benches

package require Tcl 8.6
foreach library {wrdata measure spicerun} {
    source [file join [file dirname [file normalize [info script]]] $library.tcl]
}
namespace eval sensorbench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable vref 0.9
    # Pair 1's done rises at the ninth falling clock edge, 85.5 us, and pair 2's,
    # after a second start, at 175.5 us. The search takes steps of 0.5 us at most
    # between the clock's breakpoints, which leaves every decision near VREF as it
    # is at 0.1 us and saves about a sixth of the CPU time.
    variable search_end 178u
    # Hot blocks: 4.47 mA each through a shared 0.4 Ohm ground at xq_hot and at xq_hot2
    variable hot_current 4.47e-3
    variable hot_ground_ohm 0.4
    # The gain self-test loads the code this far above and below the calibrated
    # one. A one-sided step of eight codes would drive VOUT below its linear
    # range at every corner, where the step no longer follows the chain gain.
    variable selftest_offset 2
}

# Read the settings that signoff gives a command bench.
proc sensorbench::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "sensorbench: $name is not set; run the bench through signoff"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} {
            error "sensorbench: $name names $::env($name), which cannot be read"
        }
    }
    set delta_t 0
    if {[info exists ::env(SIGNOFF_DELTA_T)] && $::env(SIGNOFF_DELTA_T) ne ""} {
        set delta_t $::env(SIGNOFF_DELTA_T)
    }
    if {![string is double -strict $delta_t] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "sensorbench: delta_t '$delta_t' or vdd '$::env(SIGNOFF_VDD)' is not a number"
    }
    return [dict create header [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] \
        folder [file normalize $::env(SIGNOFF_DIR)] \
        vdd $::env(SIGNOFF_VDD) delta_t $delta_t]
}

# Read the settings and unpack them into the caller's variables.
proc sensorbench::begin {bench} {
    set settings [sensorbench::environment]
    dict for {name value} $settings {
        upvar 1 $name target_$name
        set target_$name $value
    }
    upvar 1 settings copy
    set copy $settings
    puts "$bench: vdd [dict get $settings vdd] V, delta_t [dict get $settings delta_t] C,\
        folder [dict get $settings folder]"
}

# Find the dtemp parameter of a hot pnp (xq_hot or xq_hot2) inside the vr_pnp cell of a netlist.
proc sensorbench::dtemp_path {netlist {instance xq_hot}} {
    if {$instance ni {xq_hot xq_hot2}} {
        error "sensorbench: no hot pnp called '$instance'"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\*{0,2}\.subckt\s+vr_pnp\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\*{0,2}\.ends} $line]} {
            break
        }
        if {$inside && [regexp -nocase {^(x\S+)\s.*\s(sky130_fd_pr__pnp_05v5_\S+)} $line -> device model]} {
            set device [string tolower $device]
            set model [string tolower $model]
            return "@q.xsensor.$instance.$device.q$model\[dtemp\]"
        }
    }
    error "sensorbench: no kit pnp inside vr_pnp in $netlist"
}

# Lines common to every deck: models, cells, supply, reference, ground and load.
# KLU solves this circuit in about two thirds of the default solver's time with
# the same answer, but it breaks .noise, so noise decks ask for the default sparse solver.
# The settings may name another top level (sensor), further netlists (includes),
# a supply ramp from 0 V (ramp, in seconds) and the hot blocks' current (hot_current).
proc sensorbench::common {settings {solver klu}} {
    variable root
    variable vref
    variable hot_current
    variable hot_ground_ohm
    set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    switch -- $solver {
        klu {set option ".option klu"}
        sparse {set option ".option sparse"}
        default {error "sensorbench: unknown solver '$solver'"}
    }
    set sensor $root/design/vr_sensor.spice
    if {[dict exists $settings sensor]} {
        set sensor [dict get $settings sensor]
    }
    set supply [dict get $settings vdd]
    if {[dict exists $settings ramp]} {
        set supply "pwl(0 0 [dict get $settings ramp] [dict get $settings vdd])"
    }
    set current $hot_current
    if {[dict exists $settings hot_current]} {
        set current [dict get $settings hot_current]
    }
    set includes {}
    if {[dict exists $settings includes]} {
        foreach path [dict get $settings includes] {
            lappend includes ".include $path"
        }
    }
    return [join [list \
        $option \
        ".include [dict get $settings header]" \
        ".include [dict get $settings netlist]" \
        {*}$includes \
        ".include $cells" \
        ".include $sensor" \
        "" \
        "* Supply, reference through 1 kOhm, hot block ground" \
        "vdd vdd 0 $supply" \
        "vref vref_source 0 dc $vref ac 1" \
        "rref vref_source vref 1k" \
        "rhot vss_hot 0 $hot_ground_ohm" \
        "ihot 0 vss_hot dc $current" \
        "rhot2 vss_hot2 0 $hot_ground_ohm" \
        "ihot2 0 vss_hot2 dc $current" \
        "vpd pd 0 dc 0" \
        "" \
        "* Production tester on the pin" \
        "cload vout 0 50p" \
        "rload vout 0 10meg" \
        "" \
        "xsensor vdd 0 vss_hot vref clk d7 d6 d5 d4 d3 d2 d1 d0 done cmp vout pd lclk vss_hot2 msel vr_sensor"] "\n"]
}

# Points of a clock with 1 ns edges, high for a time from the first rise, as
# pulse() gives it. Each rising edge is drawn in ten pieces, because a breakpoint
# at each piece keeps ngspice's steps at 0.1 ns while the comparator regenerates.
# Without them it once took one 0.9 ns step across the edge and the latch settled
# the wrong way with VO 0.67 V above VREF.
proc sensorbench::clock_points {vdd first period high stop} {
    foreach value [list $vdd $first $period $high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sensorbench: clock setting '$value' is not a positive number"
        }
    }
    set stop [sensorbench::seconds $stop]
    if {$high + 2e-9 >= $period} {
        error "sensorbench: a clock high for $high s does not fit a period of $period s"
    }
    set points [list 0 0]
    for {set rise $first} {$rise < $stop} {set rise [expr {$rise + $period}]} {
        for {set piece 0} {$piece <= 10} {incr piece} {
            lappend points [format %.12g [expr {$rise + $piece * 1e-10}]] [format %.6g [expr {$vdd * $piece / 10.0}]]
        }
        set fall [expr {$rise + 1e-9 + $high}]
        lappend points [format %.12g $fall] [format %.6g $vdd] [format %.12g [expr {$fall + 1e-9}]] 0
    }
    return [join $points " "]
}

# Seconds from a number with an optional SPICE scale suffix (u or n)
proc sensorbench::seconds {value} {
    if {[regexp {^([0-9.eE+-]+)([un]?)$} $value -> number scale] && [string is double -strict $number]} {
        return [expr {$number * [dict get {"" 1 u 1e-6 n 1e-9} $scale]}]
    }
    error "sensorbench: '$value' is not a time"
}

# Constant levels of win_hi, win_lo and code_in, most significant bit first.
proc sensorbench::levels {win_lo win_hi code_in} {
    set names {}
    foreach value [list $win_hi $win_lo $code_in] {
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend names [expr {(($value & 0xff) >> $bit) & 1 ? "high" : "low"}]
        }
    }
    return [join $names " "]
}

# Deck of the search: the logic in Icarus through d_cosim, 100 kHz clock, pair 1
# searched from the first start and pair 2 from a second. Both hot pnps sit at delta_t.
proc sensorbench::search_deck {settings image} {
    variable search_end
    set vdd [dict get $settings vdd]
    set delta_t [dict get $settings delta_t]
    set netlist [dict get $settings netlist]
    set lines [list "Varith calibration search" [sensorbench::common $settings] ""]
    set probes "v(xsensor.vo) v(vref) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done) v(msel)"
    append probes " i(vdd) v(xsensor.er1) v(xsensor.er2) v(xsensor.vbn)"
    lappend lines \
        "* Clock through 1 kOhm, high for 0.5 us from 5 us on every 10 us" \
        "vclk clk_source 0 pwl([sensorbench::clock_points $vdd 5e-6 10e-6 0.5e-6 $search_end])" \
        "rclk clk_source clk 1k" \
        "" \
        "* Reset until 1 us, start across the first falling edge" \
        "vrst rst_n 0 pwl(0 0 1u 0 1.001u $vdd)" \
        "" \
        "* SEL rises while pair 1's code is held, then start again at 95.5 us" \
        "vstart start 0 pwl(0 0 2u 0 2.001u $vdd 8u $vdd 8.001u 0 92u 0 92.001u $vdd 98u $vdd 98.001u 0)" \
        "vsel sel 0 pwl(0 0 87u 0 87.001u $vdd)" \
        {*}[sensorbench::logic_lines $vdd $image] \
        "" \
        ".control" \
        "set num_threads=1" \
        "save $probes" \
        "alter [sensorbench::dtemp_path $netlist xq_hot] = $delta_t" \
        "alter [sensorbench::dtemp_path $netlist xq_hot2] = $delta_t" \
        "tran 0.1u $search_end 0 0.5u" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata search.txt $probes" \
        ".endc" \
        ".end"
    return [join $lines "\n"]
}

# Lines of the logic in Icarus through d_cosim on the sensor's clock LCLK, with
# the window -100 to +100 and no load, driven by the nets sel, cmp, start and rst_n.
proc sensorbench::logic_lines {vdd image} {
    set half [expr {$vdd / 2.0}]
    set inputs {dsel dpd dwh7 dwh6 dwh5 dwh4 dwh3 dwh2 dwh1 dwh0 dwl7 dwl6 dwl5 dwl4 dwl3 dwl2 dwl1 dwl0}
    lappend inputs dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dload dcmp dstart drst dclk
    set outputs {dmsel dwin ddone dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0}
    return [list \
        "vlow low 0 0" \
        "vhigh high 0 $vdd" \
        "" \
        "* Logic on the sensor's clock LCLK, CLK inverted: window -100 to +100, no load" \
        "aadc \[sel low [sensorbench::levels -100 100 0] low cmp start rst_n lclk\] \[$inputs\] to_logic" \
        ".model to_logic adc_bridge(in_low=$half in_high=$half)" \
        "alogic \[$inputs\] \[$outputs\] search" \
        ".model search d_cosim simulation=\"ivlng\" sim_args=\[\"./$image\"\]" \
        "adac \[dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 ddone dmsel\] \[d7 d6 d5 d4 d3 d2 d1 d0 done msel\] from_logic" \
        ".model from_logic dac_bridge(out_low=0 out_high=$vdd)"]
}

# Deck of the held code: the logic's outputs replaced by fixed levels, the clock low
# (comparator in reset), operating points at each listed temperature difference.
# Done is high unless told otherwise, so the rounding unit is on and the switch
# joins VO to the pin.
proc sensorbench::hold_deck {settings trim delta_ts {extra {}} {done 1} {sel 0} {solver klu}} {
    set vdd [dict get $settings vdd]
    set path [sensorbench::dtemp_path [dict get $settings netlist]]
    set lines [list "Varith held trim code" [sensorbench::common $settings $solver] ""]
    lappend lines "* Clock low, so the comparator rests" "vclk clk_source 0 0" "rclk clk_source clk 1k" ""
    lappend lines "* Trim $trim"
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set level [expr {(($trim >> $bit) & 1) ? $vdd : 0}]
        lappend lines "vd$bit d$bit 0 $level"
    }

    # Give done and MSEL waveforms too, so that a transient can move them with alter
    set level [expr {$done ? $vdd : 0}]
    lappend lines "vdone done 0 dc $level pwl(0 $level 1u $level)"
    set level [expr {$sel ? $vdd : 0}]
    lappend lines "" "* Pair [expr {$sel ? 2 : 1}] selected" "vmsel msel 0 dc $level pwl(0 $level 1u $level)"
    lappend lines "" ".control" "set num_threads=1" {*}[sensorbench::held_points $path $delta_ts]
    lappend lines {*}$extra ".endc" ".end"
    return [join $lines "\n"]
}

# Control lines that take an operating point at each temperature difference and
# report VOUT, VREF, both reference emitters and VBN under a suffix and a number from 0
proc sensorbench::held_points {path delta_ts {suffix ""}} {
    set lines {}
    set index 0
    foreach delta_t $delta_ts {
        lappend lines "alter $path = $delta_t" "op"
        foreach {name node} {vout v(vout) vref v(vref) er1 v(xsensor.er1) er2 v(xsensor.er2) vbn v(xsensor.vbn)} {
            lappend lines "let result = $node" "echo RESULT $name${suffix}_$index \$&result"
        }
        incr index
    }
    return $lines
}

# Write a deck into a folder and return its path.
proc sensorbench::write {folder name text} {
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Compile the logic into the run folder for d_cosim.
proc sensorbench::compile_logic {folder} {
    variable root
    set image vr_cal_cosim.vvp
    exec iverilog -g2012 -o [file join $folder $image] \
        [file join $root rtl vr_cal.sv] [file join $root benches vr_cal_cosim.sv]
    return $image
}

# Control lines of a DC search: the largest trim whose VO stays above VREF, with
# done low as in the search. They leave the result in the vector trim, the bit
# sources set to it and done high, as after the search, and report it under a name.
proc sensorbench::search_control {vdd vref {name trim}} {
    set lines [list "let vdd = $vdd" "let vref = $vref" "let trim = 0" "let weight = 128" \
        "while weight >= 1" "let trial = trim + weight"]
    lappend lines {*}[sensorbench::set_bits trial]
    lappend lines "op" "if v(xsensor.vo) > vref" "let trim = trial" "end" "let weight = weight/2" "end"
    lappend lines {*}[sensorbench::set_bits trim] "alter vdone = vdd"
    lappend lines "echo RESULT $name \$&trim"
    return $lines
}

# Control lines that put the value of a vector on the bit sources vd7 to vd0.
proc sensorbench::set_bits {vector} {
    set lines [list "let rest = $vector"]
    foreach bit {7 6 5 4 3 2 1 0} {
        set weight [expr {1 << $bit}]
        lappend lines "let level = floor(rest/$weight)*vdd" "alter vd$bit = level" \
            "let rest = rest - $weight*floor(rest/$weight)"
    }
    return $lines
}

# Control lines that take one operating point and report VOUT under a name.
proc sensorbench::vout_at {path delta_t name} {
    return [list "alter $path = $delta_t" "op" "let result = v(vout)" "echo RESULT $name \$&result"]
}

# Control lines of the gain self-test at a trim (a vector's name or a number):
# VOUT with the code loaded above and below it, under a suffix, then the trim
# set back. A load past either end is held at the end, so that the operating
# points still solve.
proc sensorbench::selftest_control {suffix {trim trim}} {
    variable selftest_offset
    set lines {}
    foreach {side sign} {above + below -} {
        lappend lines "let trial = $trim $sign $selftest_offset" "if trial > 255" "let trial = 255" "end" \
            "if trial < 0" "let trial = 0" "end" {*}[sensorbench::set_bits trial] \
            "op" "let result = v(vout)" "echo RESULT vout${suffix}_$side \$&result"
    }
    return [concat $lines [sensorbench::set_bits $trim]]
}

# Whether a trim leaves the self-test room for its loads on both sides
proc sensorbench::selftest_room {trim} {
    variable selftest_offset
    return [expr {$trim >= $selftest_offset && $trim <= 255 - $selftest_offset}]
}

# Self-test step from the results of selftest_control: VOUT above less VOUT below.
proc sensorbench::selftest_step {found suffix trim} {
    if {![sensorbench::selftest_room $trim]} {
        error "sensorbench: trim $trim leaves no room for the self-test's loads on both sides"
    }
    return [expr {[dict get $found vout${suffix}_above] - [dict get $found vout${suffix}_below]}]
}
