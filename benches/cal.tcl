# Whole-circuit calibration bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
sensorbench::begin cal

# Run both searches with the logic in Icarus
set image [sensorbench::compile_logic $folder]
spicerun::run [sensorbench::write $folder search.sp [sensorbench::search_deck $settings $image]]
set waves [wrdata::read [file join $folder search.txt]]
set time [wrdata::vector $waves time]

# Times of each pair: its code held after done, and MSEL's level while it is
# searched. Pair 1's done rises at 85.5 us, pair 2's at 175.5 us.
set pairs {
    1 {suffix "" hot xq_hot held {86e-6 95e-6} searched {6e-6 95e-6} select 0}
    2 {suffix 2 hot xq_hot2 held {176e-6 178e-6} searched {96e-6 178e-6} select 1}
}
set trims [dict create]
set levels [dict create]
dict for {pair plan} $pairs {
    # Read the held trim from the bit lines
    set bits {}
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend bits [measure::mean_between $time [wrdata::vector $waves v(d$bit)] {*}[dict get $plan held]]
    }
    if {[measure::mean_between $time [wrdata::vector $waves v(done)] {*}[dict get $plan held]] < 0.8 * $vdd} {
        error "cal: the search of pair $pair did not raise done"
    }
    dict set trims $pair [measure::trim_value $bits $vdd]

    # Check that the pair was selected for its whole search and hold
    set select [expr {[measure::mean_between $time [wrdata::vector $waves v(msel)] {*}[dict get $plan searched]] / $vdd}]
    if {abs($select - [dict get $plan select]) > 0.02} {
        error [format "cal: MSEL sat at %.2f of VDD while pair %s was searched" $select $pair]
    }

    puts "cal: pair $pair ended at trim [dict get $trims $pair] (code [measure::code [dict get $trims $pair]])"
}

# Average the sample's own levels in pair 1's last trial, before the pin joins VO.
# The reference emitters and VBN are read, because the OTA's inputs carry the
# transient's tolerance of about 0.1 mV in common mode, which the operating
# point does not.
foreach key {er1 er2 vbn} {
    dict set levels $key [measure::mean_between $time [wrdata::vector $waves v(xsensor.$key)] 80e-6 84.5e-6]
}

# Average the supply over pair 1's search, with pair 2 biased and unselected
set supply_a [expr {-[measure::mean_between $time [wrdata::vector $waves i(vdd)] 5e-6 85e-6]}]

# Hold each pair's code with done high, read the pin at its operating points,
# then run the gain self-test
set offsets {0 0.025 -0.025 -0.25}
set steps [lmap offset $offsets {expr {$delta_t + $offset}}]
set control {}
set names {}
dict for {pair plan} $pairs {
    set suffix [dict get $plan suffix]
    lappend control "let vdd = $vdd" "let trim$suffix = [dict get $trims $pair]" \
        {*}[sensorbench::set_bits trim$suffix] "alter vmsel = [expr {[dict get $plan select] * $vdd}]" \
        {*}[sensorbench::held_points [sensorbench::dtemp_path $netlist [dict get $plan hot]] $steps $suffix] \
        "alter [sensorbench::dtemp_path $netlist [dict get $plan hot]] = $delta_t" \
        {*}[sensorbench::selftest_control $suffix [dict get $trims $pair]]
    foreach index {0 1 2 3} {
        lappend names vout${suffix}_$index
    }
    lappend names vref${suffix}_0 vout${suffix}_above vout${suffix}_below
}
set deck [sensorbench::hold_deck $settings [dict get $trims 1] {} $control]
lappend names er1_0 er2_0 vbn_0
set held [spicerun::results [spicerun::run [sensorbench::write $folder hold.sp $deck]] $names]

# Refuse a run whose two parts saw different mismatch samples
set shifts [lmap key {er1 er2 vbn} {expr {1e6 * abs([dict get $held ${key}_0] - [dict get $levels $key])}}]
set shift [measure::worst $shifts]
if {$shift > 20} {
    error [format "cal: the held part moved a reference emitter or VBN by %.1f uV, so it is not the same sample" $shift]
}

# Report each pair, pair 2 under the suffix 2
dict for {pair plan} $pairs {
    set suffix [dict get $plan suffix]
    set trim [dict get $trims $pair]
    set vout [dict get $held vout${suffix}_0]
    set sensitivity [measure::sens_v_per_c [dict get $held vout${suffix}_1] [dict get $held vout${suffix}_2] 0.025]
    puts [format "vout${suffix}_v = %.6f" $vout]
    puts [format "vref${suffix}_v = %.6f" [dict get $held vref${suffix}_0]]
    puts [format "sens${suffix}_v_per_c = %.4f" $sensitivity]
    puts "code${suffix} = [measure::code $trim]"
    puts "code_margin${suffix} = [measure::code_margin $trim]"
    puts [format "residual${suffix}_c = %.4f" [measure::residual_c $vout [dict get $held vref${suffix}_0] $sensitivity]]
    puts [format "drop_error${suffix}_pct = %.2f" [measure::drop_error_pct $vout [dict get $held vout${suffix}_3] -0.25 $sensitivity]]
    puts [format "selftest_step${suffix}_v = %.4f" [sensorbench::selftest_step $held $suffix $trim]]
}
puts [format "supply_uw = %.2f" [expr {1e6 * $supply_a * $vdd}]]
puts [format "supply_ua = %.3f" [expr {1e6 * $supply_a}]]
puts [format "sample_shift_uv = %.2f" $shift]
puts [format "sample_er_v = %.7f" [dict get $levels er1]]
puts [format "sample_er2_v = %.7f" [dict get $levels er2]]
puts [format "sample_vbn_v = %.7f" [dict get $levels vbn]]

# Report the CPU time of this run and its simulations
puts [format "cpu_s = %.1f" [measure::cpu_s]]
