# Whole-sensor decks for the command benches

package require Tcl 8.6
foreach library {wrdata measure spicerun} {
    source [file join [file dirname [file normalize [info script]]] $library.tcl]
}
namespace eval sensorbench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable vref 0.9
    # Done rises at the ninth falling clock edge, 85.5 us. The search takes steps of
    # 0.5 us at most between the clock's breakpoints, which leaves every decision
    # near VREF as it is at 0.1 us and saves about a sixth of the CPU time.
    variable search_end 88u
    # Hot block: 4.47 mA through a shared 0.4 Ohm ground at xq_hot
    variable hot_current 4.47e-3
    variable hot_ground_ohm 0.4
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

# Find the dtemp parameter of the hot pnp inside the vr_pnp cell of a netlist.
proc sensorbench::dtemp_path {netlist} {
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
        if {$inside && [regexp -nocase {^(x\S+)\s.*\s(sky130_fd_pr__pnp_05v5_\S+)} $line -> instance model]} {
            set instance [string tolower $instance]
            set model [string tolower $model]
            return "@q.xsensor.xq_hot.$instance.q$model\[dtemp\]"
        }
    }
    error "sensorbench: no kit pnp inside vr_pnp in $netlist"
}

# Lines common to every deck: models, cells, supply, reference, ground and load.
# KLU solves this circuit in about two thirds of the default solver's time with
# the same answer, but it breaks .noise, so noise decks ask for the default sparse solver.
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
    return [join [list \
        $option \
        ".include [dict get $settings header]" \
        ".include [dict get $settings netlist]" \
        ".include $cells" \
        ".include $root/design/vr_sensor.spice" \
        "" \
        "* Supply, reference through 1 kOhm, hot block ground" \
        "vdd vdd 0 [dict get $settings vdd]" \
        "vref vref_source 0 dc $vref ac 1" \
        "rref vref_source vref 1k" \
        "rhot vss_hot 0 $hot_ground_ohm" \
        "ihot 0 vss_hot dc $hot_current" \
        "vpd pd 0 dc 0" \
        "" \
        "* Production tester on the pin" \
        "cload vout 0 50p" \
        "rload vout 0 10meg" \
        "" \
        "xsensor vdd 0 vss_hot vref clk d7 d6 d5 d4 d3 d2 d1 d0 done cmp vout pd lclk vr_sensor"] "\n"]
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

# Deck of the search: the logic in Icarus through d_cosim, 100 kHz clock.
proc sensorbench::search_deck {settings image} {
    variable search_end
    set vdd [dict get $settings vdd]
    set half [expr {$vdd / 2.0}]
    set path [sensorbench::dtemp_path [dict get $settings netlist]]
    set lines [list "Varith calibration search" [sensorbench::common $settings] ""]
    set inputs {dpd dwh7 dwh6 dwh5 dwh4 dwh3 dwh2 dwh1 dwh0 dwl7 dwl6 dwl5 dwl4 dwl3 dwl2 dwl1 dwl0}
    lappend inputs dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dload dcmp dstart drst dclk
    lappend lines \
        "* Clock through 1 kOhm, high for 0.5 us from 5 us on every 10 us" \
        "vclk clk_source 0 pulse(0 $vdd 5u 1n 1n 0.5u 10u)" \
        "rclk clk_source clk 1k" \
        "" \
        "* Reset until 1 us, start across the first falling edge" \
        "vrst rst_n 0 pwl(0 0 1u 0 1.001u $vdd)" \
        "vstart start 0 pwl(0 0 2u 0 2.001u $vdd 8u $vdd 8.001u 0)" \
        "vlow low 0 0" \
        "vhigh high 0 $vdd" \
        "" \
        "* Logic on the sensor's clock LCLK, CLK inverted: window -100 to +100, no load" \
        "aadc \[low [sensorbench::levels -100 100 0] low cmp start rst_n lclk\] \[$inputs\] to_logic" \
        ".model to_logic adc_bridge(in_low=$half in_high=$half)" \
        "alogic \[$inputs\] \[dwin ddone dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0\] search" \
        ".model search d_cosim simulation=\"ivlng\" sim_args=\[\"./$image\"\]" \
        "adac \[dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 ddone\] \[d7 d6 d5 d4 d3 d2 d1 d0 done\] from_logic" \
        ".model from_logic dac_bridge(out_low=0 out_high=$vdd)" \
        "" \
        ".control" \
        "set num_threads=1" \
        "save v(xsensor.vo) v(vref) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done) i(vdd) v(xsensor.er) v(xsensor.vbn)" \
        "alter $path = [dict get $settings delta_t]" \
        "tran 0.1u $search_end 0 0.5u" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata search.txt v(xsensor.vo) v(vref) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done) i(vdd) v(xsensor.er) v(xsensor.vbn)" \
        ".endc" \
        ".end"
    return [join $lines "\n"]
}

# Deck of the held code: the logic's outputs replaced by fixed levels, the clock low
# (comparator in reset), operating points at each listed temperature difference.
# Done is high unless told otherwise, so the rounding unit is on and the switch
# joins VO to the pin.
proc sensorbench::hold_deck {settings trim delta_ts {extra {}} {done 1} {solver klu}} {
    set vdd [dict get $settings vdd]
    set path [sensorbench::dtemp_path [dict get $settings netlist]]
    set lines [list "Varith held trim code" [sensorbench::common $settings $solver] ""]
    lappend lines "* Clock low, so the comparator rests" "vclk clk_source 0 0" "rclk clk_source clk 1k" ""
    lappend lines "* Trim $trim"
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set level [expr {(($trim >> $bit) & 1) ? $vdd : 0}]
        lappend lines "vd$bit d$bit 0 $level"
    }
    # Give done a waveform too, so that a transient can raise it with alter
    set level [expr {$done ? $vdd : 0}]
    lappend lines "vdone done 0 dc $level pwl(0 $level 1u $level)"
    lappend lines "" ".control" "set num_threads=1"
    set index 0
    foreach delta_t $delta_ts {
        lappend lines "alter $path = $delta_t" "op" \
            "let result = v(vout)" "echo RESULT vout_$index \$&result" \
            "let result = v(vref)" "echo RESULT vref_$index \$&result" \
            "let result = v(xsensor.er)" "echo RESULT er_$index \$&result" \
            "let result = v(xsensor.vbn)" "echo RESULT vbn_$index \$&result"
        incr index
    }
    lappend lines {*}$extra ".endc" ".end"
    return [join $lines "\n"]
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
