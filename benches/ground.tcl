# Hot block ground current at each pair's calibrated point

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
sensorbench::begin ground

set on $sensorbench::hot_current
set changed [expr {$on - 0.71e-3}]
puts "ground: each hot block $on A, stepping its own to $changed A and to 0"

# Calibrate each pair with its hot block on, then change only that block's ground current
set control {}
foreach {suffix hot source select} [list "" xq_hot ihot 0 2 xq_hot2 ihot2 $vdd] {
    set path [sensorbench::dtemp_path $netlist $hot]
    lappend control "alter vmsel = $select" "alter vdone = 0" \
        {*}[sensorbench::search_control $vdd $sensorbench::vref trim$suffix]
    lappend control {*}[sensorbench::vout_at $path 0.025 vout${suffix}_plus]
    lappend control {*}[sensorbench::vout_at $path -0.025 vout${suffix}_minus]
    lappend control {*}[sensorbench::vout_at $path 0 vout${suffix}_on]
    foreach {name current} [list vout${suffix}_changed $changed vout${suffix}_off 0] {
        lappend control "alter $source = $current" "op" "let result = v(vout)" "echo RESULT $name \$&result"
    }
    lappend control "alter $source = $on"
}

set deck [sensorbench::hold_deck $settings 128 {} $control 0]
set log [spicerun::run [sensorbench::write $folder ground.sp $deck]]

# Report pair 1's errors and each pair's worse one, pair 2 under the suffix 2
foreach suffix {"" 2} {
    set found [spicerun::results $log [list trim$suffix vout${suffix}_plus vout${suffix}_minus \
        vout${suffix}_on vout${suffix}_changed vout${suffix}_off]]
    set sensitivity [measure::sens_v_per_c [dict get $found vout${suffix}_plus] [dict get $found vout${suffix}_minus] 0.025]
    set errors {}
    foreach name [list vout${suffix}_changed vout${suffix}_off] {
        lappend errors [measure::shift_c [dict get $found vout${suffix}_on] [dict get $found $name] $sensitivity]
    }
    if {$suffix eq ""} {
        puts [format "rf_step_error_c = %.5f" [lindex $errors 0]]
        puts [format "cut_error_c = %.5f" [lindex $errors 1]]
    }
    puts [format "ground${suffix}_error_c = %.5f" [measure::worst $errors]]
}
