# Model parameters from block figures

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
namespace eval modelparams {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Figures that each block deck must print
    variable needed {
        pnp {slope_mv_per_c}
        ota {offset_mv chain_gain input_uv_per_na settle_us emitter_ua}
        gain {vout_low vout_high switch_kohm_max rout_kohm}
        dac {span_ua}
    }
    # Emitter current of the pnp bench, and Boltzmann's constant over the charge
    variable pnp_bench_ua 4.0
    variable k_over_q 8.617333e-5
}

# Collect the "name = value" lines that ngspice's print and meas write.
# A missing name, a value that is not a finite number or a name printed
# twice with different values raises an error.
proc modelparams::printed {text names} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "modelparams: $name is '$value', not a number"
        }
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            error "modelparams: $name is printed twice, as [dict get $found $name] and $value"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "modelparams: $name is missing"
        }
    }
    return $found
}

# Deck of a block bench at the run's corner: the bench's own lines after its
# title, with the corner header and the cells' netlist included ahead of them.
proc modelparams::block_deck {bench header netlist} {
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    set lines [split $text "\n"]
    set title [lindex $lines 0]
    return [join [list $title ".include $header" ".include $netlist" {*}[lrange $lines 1 end]] "\n"]
}

# Turn the block figures into the model's parameters. The chain's 1 % settling
# time gives the pole, and the DAC's mean step in current, referred to the
# input through the OTA, gives the LSB. The pnp's slope is moved from the pnp
# bench's current to the emitter current that the OTA gives it, since VBE gains
# VT ln(I / I0) and its slope k/q ln(I / I0). The second pair takes the first
# pair's slope and offset, because its emitter sources match the first pair's
# and its switches carry no DC current into the shared OTA.
proc modelparams::derive {figures} {
    variable needed
    variable pnp_bench_ua
    variable k_over_q
    dict for {block names} $needed {
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "modelparams: the $block figure $name is missing"
            }
            set value [dict get $figures $name]
            if {![string is double -strict $value]} {
                error "modelparams: the $block figure $name is '$value', not a number"
            }
        }
    }

    # Check the signs, since every one of them flips the model's sense
    foreach name {slope_mv_per_c chain_gain input_uv_per_na settle_us span_ua switch_kohm_max
            emitter_ua rout_kohm} {
        if {[dict get $figures $name] <= 0} {
            error "modelparams: $name is [dict get $figures $name], but it must be positive"
        }
    }
    if {[dict get $figures vout_low] >= [dict get $figures vout_high]} {
        error "modelparams: the linear range [dict get $figures vout_low] to\
            [dict get $figures vout_high] V is empty or reversed"
    }

    # Convert to the model's units
    set slope [expr {[dict get $figures slope_mv_per_c] * 1e-3
        - $k_over_q * log([dict get $figures emitter_ua] / $pnp_bench_ua)}]
    set step_na [expr {[dict get $figures span_ua] * 1e3 / 255.0}]
    set lsb [expr {$step_na * [dict get $figures input_uv_per_na] * 1e-6}]
    set tau [expr {[dict get $figures settle_us] * 1e-6 / log(100.0)}]
    set offset [expr {-[dict get $figures offset_mv] * 1e-3}]
    return [dict create \
        slope_hot $slope \
        slope_ref $slope \
        offset $offset \
        slope_hot2 $slope \
        slope_ref2 $slope \
        offset2 $offset \
        gain [dict get $figures chain_gain] \
        tau $tau \
        r_out [expr {[dict get $figures rout_kohm] * 1e3}] \
        lsb $lsb \
        vlin_lo [dict get $figures vout_low] \
        vlin_hi [dict get $figures vout_high] \
        r_on [expr {[dict get $figures switch_kohm_max] * 1e3}]]
}

# Instance parameters for the model's line in a deck.
proc modelparams::instance {parameters} {
    set words {}
    dict for {name value} $parameters {
        lappend words [format "%s=%.9g" $name $value]
    }
    return [join $words " "]
}

# Model's error against the transistors in percent of the transistors' figure.
proc modelparams::error_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "modelparams: cannot compare '$model' with '$transistors'"
        }
    }
    if {$transistors <= 0} {
        error "modelparams: the transistors' figure $transistors must be positive"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# Trim value that the search reaches for a given input-referred difference x
# (slope times the temperature difference, less the offset): the largest u with
# VO above VREF, which is u < 127.5 + x / lsb, held within 0 to 255.
proc modelparams::predict_trim {x lsb} {
    if {![string is double -strict $x] || ![string is double -strict $lsb] || $lsb <= 0} {
        error "modelparams: cannot predict a trim from x '$x' and lsb '$lsb'"
    }
    set threshold [expr {127.5 + $x / $lsb}]
    set trim [expr {int(ceil($threshold)) - 1}]
    return [expr {max(0, min(255, $trim))}]
}

# Opening lines of a deck around the model: the OSDI library, the model's
# subcircuit, supply, reference, both hot blocks' power, pair select (vmsel,
# first pair), done and trim sources, the tester's load, and the start of the
# control block
proc modelparams::deck_head {title osdi vdd vref rth parameters} {
    variable root
    set lines [list $title ".control" "pre_osdi $osdi" ".endc" \
        ".include [file join $root model vr_sensor_model.spice]" \
        "vdd vdd 0 $vdd" "vref vref 0 $vref" "vp p 0 dc 0 pwl(0 0 1u 0)" "vp2 p2 0 dc 0 pwl(0 0 1u 0)" \
        "vmsel msel 0 dc 0" "vdone done 0 dc 0"]
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend lines "vd$bit d$bit 0 dc 0"
    }
    lappend lines "cload vout 0 50p" "rload vout 0 10meg" \
        "xsensor vdd 0 vref d7 d6 d5 d4 d3 d2 d1 d0 done cmp vout p th msel p2 th2\
            vr_sensor_model_pairs rth=$rth rth2=$rth [modelparams::instance $parameters]" \
        ".control" "set num_threads=1"
    return $lines
}
