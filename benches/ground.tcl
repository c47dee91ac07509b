# Hot block ground current at the calibrated point

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
sensorbench::begin ground

set path [sensorbench::dtemp_path $netlist]
set on $sensorbench::hot_current
set changed [expr {$on - 0.71e-3}]
puts "ground: hot block $on A, stepping to $changed A and to 0"

# Calibrate with the hot block on, then change only its ground current
set control [sensorbench::search_control $vdd $sensorbench::vref]
lappend control {*}[sensorbench::vout_at $path 0.025 vout_plus]
lappend control {*}[sensorbench::vout_at $path -0.025 vout_minus]
lappend control {*}[sensorbench::vout_at $path 0 vout_on]
foreach {name current} [list vout_changed $changed vout_off 0] {
    lappend control "alter ihot = $current" "op" "let result = v(vout)" "echo RESULT $name \$&result"
}

set deck [sensorbench::hold_deck $settings 128 {} $control 0]
set log [spicerun::run [sensorbench::write $folder ground.sp $deck]]
set found [spicerun::results $log {trim vout_plus vout_minus vout_on vout_changed vout_off}]

set sensitivity [measure::sens_v_per_c [dict get $found vout_plus] [dict get $found vout_minus] 0.025]
set errors {}
foreach name {vout_changed vout_off} {
    lappend errors [measure::shift_c [dict get $found vout_on] [dict get $found $name] $sensitivity]
}
puts [format "rf_step_error_c = %.5f" [lindex $errors 0]]
puts [format "cut_error_c = %.5f" [lindex $errors 1]]
puts [format "ground_error_c = %.5f" [measure::worst $errors]]
