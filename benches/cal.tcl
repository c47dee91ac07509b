# Whole-circuit calibration bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
sensorbench::begin cal

# Run the search with the logic in Icarus
set image [sensorbench::compile_logic $folder]
spicerun::run [sensorbench::write $folder search.sp [sensorbench::search_deck $settings $image]]
set waves [wrdata::read [file join $folder search.txt]]
set time [wrdata::vector $waves time]

# Read the final trim from the bit lines
set bits {}
foreach bit {7 6 5 4 3 2 1 0} {
    lappend bits [lindex [wrdata::vector $waves v(d$bit)] end]
}
if {[lindex [wrdata::vector $waves v(done)] end] < 0.8 * $vdd} {
    error "cal: the search did not raise done"
}
set trim [measure::trim_value $bits $vdd]
puts "cal: search ended at trim $trim (code [measure::code $trim])"

# Average the sample's own levels in the last trial, before the pin joins VO
# and its charge disturbs them, and the supply over the search
set window {80e-6 84.5e-6}
set final [dict create]
foreach {key name} {er v(xsensor.er) vbn v(xsensor.vbn)} {
    dict set final $key [measure::mean_between $time [wrdata::vector $waves $name] {*}$window]
}
set supply_a [expr {-[measure::mean_between $time [wrdata::vector $waves i(vdd)] 5e-6 85e-6]}]

# Hold the code with done high and read the pin at its operating points
set steps [list $delta_t [expr {$delta_t + 0.025}] [expr {$delta_t - 0.025}] [expr {$delta_t - 0.25}]]
set log [spicerun::run [sensorbench::write $folder hold.sp [sensorbench::hold_deck $settings $trim $steps]]]
set held [spicerun::results $log {vout_0 vout_1 vout_2 vout_3 vref_0 er_0 vbn_0}]

# Refuse a run whose two parts saw different mismatch samples
set shift [expr {1e6 * max(abs([dict get $held er_0] - [dict get $final er]),
                           abs([dict get $held vbn_0] - [dict get $final vbn]))}]
if {$shift > 20} {
    error [format "cal: the held part moved ER or VBN by %.1f uV, so it is not the same sample" $shift]
}

set sensitivity [measure::sens_v_per_c [dict get $held vout_1] [dict get $held vout_2] 0.025]
set residual [measure::residual_c [dict get $held vout_0] [dict get $held vref_0] $sensitivity]
set drop [measure::drop_error_pct [dict get $held vout_0] [dict get $held vout_3] -0.25 $sensitivity]

puts [format "vout_v = %.6f" [dict get $held vout_0]]
puts [format "vref_v = %.6f" [dict get $held vref_0]]
puts [format "sens_v_per_c = %.4f" $sensitivity]
puts "code = [measure::code $trim]"
puts "code_margin = [measure::code_margin $trim]"
puts [format "residual_c = %.4f" $residual]
puts [format "drop_error_pct = %.2f" $drop]
puts [format "supply_uw = %.2f" [expr {1e6 * $supply_a * $vdd}]]
puts [format "sample_shift_uv = %.2f" $shift]
puts [format "sample_er_v = %.7f" [dict get $final er]]
puts [format "sample_vbn_v = %.7f" [dict get $final vbn]]

# Report the CPU time of this run and its simulations
puts [format "cpu_s = %.1f" [measure::cpu_s]]
