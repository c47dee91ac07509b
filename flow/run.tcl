# Calibration logic flow

set root [file normalize [file join [file dirname [info script]] ..]]
if {$argc > 1} {
    puts stderr "usage: tclsh flow/run.tcl ?FOLDER?"
    exit 2
}
set folder [file normalize [expr {$argc ? [lindex $argv 0] : [file join $root build flow]}]]

# Find ORFS and the PDK
foreach {name default} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $default
    }
}
if {![file exists [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: no ORFS Makefile in $env(FLOW_HOME)"
    exit 1
}
if {![file isdirectory [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]]} {
    puts stderr "flow: no sky130_fd_sc_hd Liberty under $env(PDK_ROOT)"
    exit 1
}

# Start from empty work folders. The tools get a home, a runtime folder and a
# temporary folder of their own, so that nothing they write lands outside.
foreach part {logs objects reports results home flow.log} {
    file delete -force [file join $folder $part]
}
foreach {name part} {HOME home XDG_RUNTIME_DIR home/runtime TMPDIR home/tmp} {
    set env($name) [file join $folder $part]
    file mkdir $env($name)
}
file attributes $env(XDG_RUNTIME_DIR) -permissions 0700
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

# Run each stage through the stock Makefile. The stock LVS target fails as
# installed, so the run ends with the final report and the GDS.
set log [file join $folder flow.log]
set make [list make -C $folder -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$folder \
    FLOW_HOME=$env(FLOW_HOME)]
foreach {target stage} {
    synth "synthesis"
    floorplan "floorplan"
    place "placement"
    cts "clock tree"
    route "routing"
    finish "final report and GDS"
} {
    puts "flow: $stage"
    flush stdout
    if {[catch {exec {*}$make $target >>& $log} message]} {
        puts stderr "flow: $stage failed, see $log"
        exit 1
    }
}

# Check the final database
set final [file join $folder results sky130hd vr_cal base 6_final.odb]
if {![file exists $final]} {
    puts stderr "flow: the flow wrote no $final"
    exit 1
}
puts "flow: done, $final"
