# Gain self-test step of each pair over mismatch

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
sensorbench::begin selftest

# Search each pair's trim, read the supply there, then VOUT on either side of it
set paths [dict create 1 [sensorbench::dtemp_path $netlist xq_hot] 2 [sensorbench::dtemp_path $netlist xq_hot2]]
set control [list "alter [dict get $paths 1] = $delta_t" "alter [dict get $paths 2] = $delta_t"]
foreach {suffix select} [list "" 0 2 $vdd] {
    lappend control "alter vmsel = $select" "alter vdone = 0" \
        {*}[sensorbench::search_control $vdd $sensorbench::vref trim$suffix] \
        "op" "let result = -i(vdd)" "echo RESULT idd$suffix \$&result" \
        {*}[sensorbench::selftest_control $suffix]
}

set deck [sensorbench::hold_deck $settings 128 {} $control]
set log [spicerun::run [sensorbench::write $folder selftest.sp $deck]]

# Report each pair, pair 2 under the suffix 2
foreach suffix {"" 2} {
    set found [spicerun::results $log [list trim$suffix idd$suffix vout${suffix}_above vout${suffix}_below]]
    set trim [expr {int([dict get $found trim$suffix])}]
    puts "code$suffix = [measure::code $trim]"
    puts [format "idd${suffix}_ua = %.2f" [expr {1e6 * [dict get $found idd$suffix]}]]
    puts [format "selftest_step${suffix}_v = %.4f" [sensorbench::selftest_step $found $suffix $trim]]
}
