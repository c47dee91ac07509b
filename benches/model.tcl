# Model parameters and agreement with the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {sensorbench modelparams dacsteps} {
    source [file join $root lib $library.tcl]
}
sensorbench::begin model

# Hot block power for the replay, from the reference paper's test modes (Section IV)
set power_nominal 8.05
set power_step 6.78
set power_drop 1.7

# Run the block benches at this corner
set figures [dict create]
foreach block {pnp ota gain dac} {
    set deck [modelparams::block_deck [file join $root benches $block.sp] $header $netlist]
    set log [spicerun::run [sensorbench::write $folder block_$block.sp $deck]]
    if {$block eq "dac"} {
        set steps [dacsteps::figures [dacsteps::read [file join $folder dac_steps.txt]]]
        dict set figures span_ua [dict get $steps span_ua]
        continue
    }
    set names [dict get $modelparams::needed $block]
    set figures [dict merge $figures [modelparams::printed $log $names]]
}
set parameters [modelparams::derive $figures]
dict for {name value} $parameters {
    puts [format "model: %s = %.6g" $name $value]
}

# Keep the parameters beside the run, for the records made from the model
set channel [open [file join $folder parameters.txt] w]
puts $channel [dict create parameters $parameters vdd $vdd]
close $channel

# Compile the model into the run folder
set osdi [file join $folder vr_sensor.osdi]
puts "model: compiling model/vr_sensor.va"
exec openvaf [file join $root model vr_sensor.va] -o $osdi >@ stdout 2>@ stderr

# Calibrate the model on each pair and take its sensitivity, then replay the power steps
set rth 0.12
set half [expr {0.025 / $rth}]
set lines [modelparams::deck_head "Varith model" $osdi $vdd $sensorbench::vref $rth $parameters]
lappend lines {*}[sensorbench::search_control $vdd $sensorbench::vref model_trim]
foreach {name power} [list plus $half minus -$half] {
    lappend lines "alter vp dc = $power" "op" \
        "let result = v(vout)" "echo RESULT vout_$name \$&result" \
        "let result = v(th)" "echo RESULT th_$name \$&result"
}

# Select the second pair with the first hot block off
lappend lines "alter vp dc = 0" "alter vdone = 0" "alter vmsel = $vdd" \
    {*}[sensorbench::search_control $vdd $sensorbench::vref model_trim2]
foreach {name power} [list plus $half minus -$half] {
    lappend lines "alter vp2 dc = $power" "op" \
        "let result = v(vout)" "echo RESULT vout2_$name \$&result" \
        "let result = v(th2)" "echo RESULT th2_$name \$&result"
}
lappend lines "alter vp2 dc = 0" "alter vmsel = 0"

# Replay the paper's step and its largest good drop from a calibration at full power
set low [expr {$power_nominal - $power_drop}]
lappend lines "alter vdone = 0" "alter vp dc = $power_nominal" \
    {*}[sensorbench::search_control $vdd $sensorbench::vref power_trim] \
    "alter @vp\[pwl\] = \[ 0 $power_nominal 10u $power_nominal 10.01u $power_step\
        110u $power_step 110.01u $power_nominal 210u $power_nominal 210.01u $low 310u $low \]" \
    "tran 0.1u 310u 0 0.2u" \
    "meas tran vout_start find v(vout) at=9u" \
    "meas tran vout_step find v(vout) at=109u" \
    "meas tran vout_drop find v(vout) at=309u" \
    "meas tran th_drop find v(th) at=309u" \
    "let result = vout_start" "echo RESULT vout_start \$&result" \
    "let result = vout_step" "echo RESULT vout_step \$&result" \
    "let result = vout_drop" "echo RESULT vout_drop \$&result" \
    "let result = th_drop" "echo RESULT th_drop \$&result" \
    ".endc" ".end"
set log [spicerun::run [sensorbench::write $folder model.sp [join $lines "\n"]]]
set model [spicerun::results $log {vout_plus vout_minus th_plus th_minus model_trim
    vout2_plus vout2_minus th2_plus th2_minus model_trim2 power_trim
    vout_start vout_step vout_drop th_drop}]

# Calibrate the transistors on the first pair, then on the second, in one deck
set path [sensorbench::dtemp_path $netlist xq_hot]
set path2 [sensorbench::dtemp_path $netlist xq_hot2]
set control [list "alter $path = 0" "alter $path2 = 0" {*}[sensorbench::search_control $vdd $sensorbench::vref]]
lappend control {*}[sensorbench::vout_at $path 0.025 vout_plus]
lappend control {*}[sensorbench::vout_at $path -0.025 vout_minus]

# Solve the second pair's points by gmin stepping from the start. At ss_cold the
# plain Newton iterations fail on every one of them first, and skipping them saves
# about a third of their CPU there, though it costs more at ff_hot.
lappend control "alter vdone = 0" "alter vmsel = $vdd" "option noopiter" \
    {*}[sensorbench::search_control $vdd $sensorbench::vref trim2]
lappend control {*}[sensorbench::vout_at $path2 0.025 vout2_plus]
lappend control {*}[sensorbench::vout_at $path2 -0.025 vout2_minus]
set deck [sensorbench::hold_deck $settings 128 {} $control 0 0]
set log [spicerun::run [sensorbench::write $folder transistors.sp $deck]]
set transistors [spicerun::results $log {trim vout_plus vout_minus trim2 vout2_plus vout2_minus}]

# Report each pair's agreement, pair 2 under the suffix 2
set lsb [dict get $parameters lsb]
foreach suffix {"" 2} {
    set sens [measure::sens_v_per_c [dict get $transistors vout${suffix}_plus] [dict get $transistors vout${suffix}_minus] 0.025]
    set model_sens [expr {([dict get $model vout${suffix}_plus] - [dict get $model vout${suffix}_minus])
        / ([dict get $model th${suffix}_plus] - [dict get $model th${suffix}_minus])}]
    set code [measure::code [expr {int([dict get $transistors trim$suffix])}]]
    set model_code [measure::code [expr {int([dict get $model model_trim$suffix])}]]
    set offset [dict get $parameters offset$suffix]
    puts [format "sens${suffix}_v_per_c = %.4f" $sens]
    puts [format "model_sens${suffix}_v_per_c = %.4f" $model_sens]
    puts [format "sens${suffix}_error_pct = %.3f" [modelparams::error_pct $model_sens $sens]]
    puts "code$suffix = $code"
    puts "model_code$suffix = $model_code"
    puts "code${suffix}_error_codes = [expr {abs($model_code - $code)}]"
    puts "predicted_code$suffix = [measure::code [modelparams::predict_trim [expr {-$offset}] $lsb]]"
}

# Report the model's own figures
puts [format "chain_gain = %.1f" [dict get $parameters gain]]
puts [format "slope_mv_per_c = %.4f" [expr {1e3 * [dict get $parameters slope_hot]}]]
puts [format "lsb_uv = %.2f" [expr {1e6 * $lsb}]]
puts [format "dac_span_mv = %.2f" [expr {1e3 * 127.5 * $lsb}]]
puts [format "tau_us = %.3f" [expr {1e6 * [dict get $parameters tau]}]]
puts [format "rout_kohm = %.1f" [expr {1e-3 * [dict get $parameters r_out]}]]
puts [format "step_vout_v = %.4f" [expr {[dict get $model vout_step] - [dict get $model vout_start]}]]
puts [format "drop_vout_v = %.4f" [expr {[dict get $model vout_drop] - [dict get $model vout_start]}]]
puts [format "drop_margin_v = %.4f" [expr {[dict get $model vout_drop] - [dict get $parameters vlin_lo]}]]

# Report the CPU time of this run and its simulations
puts [format "cpu_s = %.1f" [measure::cpu_s]]
