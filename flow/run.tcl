# Calibration logic flow

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow stages.tcl]

# Stages in order: Makefile target, name, time-out in seconds and the result
# that the stage must leave
set stages {
    synth     "synthesis"            60  1_2_yosys.v
    floorplan "floorplan"            90  2_floorplan.odb
    place     "placement"            120 3_place.odb
    cts       "clock tree"           60  4_cts.odb
    route     "routing"              300 5_route.odb
    finish    "final report and GDS" 120 6_final.odb
}
set targets [dict keys $stages]
if {$argc > 2 || ($argc == 2 && [lindex $argv 1] ni $targets)} {
    puts stderr "usage: tclsh flow/run.tcl ?FOLDER? ?LAST_STAGE?, LAST_STAGE one of: $targets"
    exit 2
}
set folder [file normalize [expr {$argc ? [lindex $argv 0] : [file join $root build flow]}]]
set last [expr {$argc == 2 ? [lindex $argv 1] : "finish"}]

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

# Start from empty work folders
file mkdir $folder
foreach part {logs objects reports results home flow.log} {
    file delete -force [file join $folder $part]
}
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

# Give the tools a home, a runtime folder and a temporary folder inside a
# private folder under /tmp, removed after the run whether it passed or failed
if {[catch {flowstage::private_folder} private]} {
    puts stderr $private
    exit 1
}
foreach {name part} {HOME home XDG_RUNTIME_DIR runtime TMPDIR tmp} {
    set env($name) [file join $private $part]
    file mkdir $env($name)
}
file attributes $env(XDG_RUNTIME_DIR) -permissions 0700
puts "flow: temporary folder $private"

# Run each stage through the stock Makefile. The stock LVS target fails as
# installed, so a full run ends with the final report and the GDS.
set log [file join $folder flow.log]
set make [list make -C $folder -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$folder \
    FLOW_HOME=$env(FLOW_HOME)]
set results [file join $folder results sky130hd vr_cal base]
set status [catch {
    foreach {target stage seconds result} $stages {
        puts "flow: $stage (time-out $seconds s)"
        flush stdout
        set elapsed [flowstage::run $stage $seconds $log [list {*}$make $target]]
        if {![file exists [file join $results $result]]} {
            error "flow: $stage wrote no $result"
        }
        puts [format "flow: %s done in %.1f s" $stage $elapsed]
        if {$target eq $last} {
            break
        }
    }
} message]
file delete -force $private
if {$status} {
    puts stderr $message
    exit 1
}
puts "flow: done, [file join $results $result]"
