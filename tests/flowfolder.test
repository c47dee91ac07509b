package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow stages.tcl]
set work [file join $root build flowfolder]
file mkdir $work
set log [file join $work stages.log]

# Stage helper
test flowfolder-1 {a stage that outlives its time-out fails with its name} -body {
    set started [clock milliseconds]
    catch {flowstage::run "stand-in stage" 1 $log {sleep 20}} message
    list $message [expr {[clock milliseconds] - $started < 5000}]
} -result [list "flow: stand-in stage timed out after 1 s, see $log" 1]

test flowfolder-2 {a time-out stops the stage's children too} -body {
    # Deliberate hang: a child that would leave a mark after 3 s.
    set mark [file join $work mark]
    file delete $mark
    catch {flowstage::run "hung stage" 1 $log [list sh -c "(sleep 3; touch $mark) & wait"]} message
    after 4000
    list $message [file exists $mark]
} -result [list "flow: hung stage timed out after 1 s, see $log" 0]

test flowfolder-3 {a failing stage names itself and its exit status} -body {
    catch {flowstage::run "failing stage" 10 $log {sh -c "exit 3"}} message
    regsub { after [0-9.]+ s} $message {}
} -result "flow: failing stage failed with exit status 3, see $log"

test flowfolder-4 {a stage's time is its wall time} -body {
    set elapsed [flowstage::run "short stage" 10 $log {sleep 1}]
    puts "flowfolder: a stage of sleep 1 took $elapsed s"
    expr {$elapsed >= 0.95 && $elapsed < 1.6}
} -result 1

test flowfolder-5 {a missing or garbled time-out fails} -body {
    list [catch {flowstage::run "stage" "" $log true}] [catch {flowstage::run "stage" 1.5 $log true}] \
        [catch {flowstage::run "stage" 0 $log true}]
} -result {1 1 1}

test flowfolder-6 {the private folder is short, under /tmp and its owner's alone} -body {
    set private [flowstage::private_folder]
    set found [list [string match /tmp/* $private] [expr {[string length $private] <= 20}] \
        [format %o [expr {[file attributes $private -permissions] & 0777}]]]
    file delete -force $private
    set found
} -result {1 1 700}

test flowfolder-7 {the flow refuses an unknown last stage} -body {
    list [catch {exec tclsh [file join $root flow run.tcl] [file join $work unused] nostage} message] \
        [string match "usage: *" $message] [file exists [file join $work unused]]
} -result {1 1 0}

# Work folder for synthesis, made longer than 100 characters
set folder $work
while {[string length $folder] <= 100} {
    set folder [file join $folder synthesis_from_a_long_folder]
}

test flowfolder-8 {synthesis from a folder of more than 100 characters ends and writes a netlist} -body {
    puts "flowfolder: synthesis in a folder of [string length $folder] characters"
    set started [clock milliseconds]
    set status [catch {exec timeout --kill-after=10 300 tclsh [file join $root flow run.tcl] $folder synth 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts $output
    puts [format "flowfolder: synthesis run took %.1f s" $seconds]
    regexp -line {^flow: temporary folder (\S+)$} $output -> private
    set netlist [file join $folder results sky130hd vr_cal base 1_2_yosys.v]
    set text ""
    if {[file exists $netlist]} {
        set channel [open $netlist]
        set text [read $channel]
        close $channel
    }
    list $status [string match "*module vr_cal*" $text] [regexp {sky130_fd_sc_hd__df\w+} $text] \
        [info exists private] [expr {[info exists private] && [file exists $private]}]
} -result {0 1 1 1 0}

cleanupTests
