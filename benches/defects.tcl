# Single-defect campaign over the extracted cells

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
source [file join $root lib defects.tcl]

# Tester windows and the specification's limits that each defect is judged by
set limits [dict create \
    code_low -24 code_high 24 vout_window 0.15 \
    step_low 5 step_high 13 \
    selftest_low -0.80 selftest_high -0.35 \
    idd_low 20 idd_high 190 \
    sensitivity_low 0.5 sensitivity_high 2.0 residual_max 0.2 noise_max 0.02 \
    power_max 350 ground_max 0.015]

# Hot block off for mode DC-TS, on for DC-TS-CUT: 4.47 mA and 0.97 C
set hot_rise 0.97
set ground_step 0.71e-3
set cells_of_pair [dict create 1 {xq_hot ihot 0} 2 {xq_hot2 ihot2 1}]

# Write a file and return its path
proc write_file {path text} {
    return [sensorbench::write [file dirname $path] [file tail $path] $text]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Control lines of mode DC-TS and DC-TS-CUT for one pair, under a suffix
proc dc_control {settings pair suffix} {
    global cells_of_pair hot_rise ground_step
    set vdd [dict get $settings vdd]
    set netlist [dict get $settings netlist]
    lassign [dict get $cells_of_pair $pair] hot source select
    set path [sensorbench::dtemp_path $netlist $hot]
    # Make the second search's vector before the first operating point, so that
    # it lives in the constant plot, which every later plot can see
    set lines [list "let found = 0" "alter ihot = 0" "alter ihot2 = 0" \
        "alter [sensorbench::dtemp_path $netlist xq_hot] = 0" "alter [sensorbench::dtemp_path $netlist xq_hot2] = 0" \
        "alter vmsel = [expr {$select ? $vdd : 0}]" "alter vdone = 0"]

    # Calibrate with the hot block off, then read VOUT and the supply
    lappend lines {*}[sensorbench::search_control $vdd $sensorbench::vref trim$suffix] \
        "op" "let result = v(vout)" "echo RESULT vout${suffix}_cal \$&result" \
        "let result = -i(vdd)" "echo RESULT idd${suffix} \$&result"
    lappend lines {*}[sensorbench::selftest_control $suffix]
    lappend lines {*}[sensorbench::vout_at $path 0.025 vout${suffix}_plus] "alter $path = 0"
    lappend lines "alter $source = $ground_step" "op" "let result = v(vout)" \
        "echo RESULT vout${suffix}_ground \$&result" "alter $source = 0"

    # Calibrate again with the hot block on. The search spans 16 codes below the
    # first trim to 15 above, since a step outside them is flagged either way.
    lappend lines "alter $source = $sensorbench::hot_current" "alter $path = $hot_rise" "alter vdone = 0" \
        "let found = trim - 16" "if found < 0" "let found = 0" "end" "let weight = 16" \
        "while weight >= 1" "let trial = found + weight" {*}[sensorbench::set_bits trial] \
        "op" "if v(xsensor.vo) > vref" "let found = trial" "end" "let weight = weight/2" "end" \
        "echo RESULT trim${suffix}_hot \$&found"
    return $lines
}

# Figures of one pair from a DC log
proc dc_figures {log suffix vdd} {
    set found [spicerun::results $log [list trim$suffix trim${suffix}_hot vout${suffix}_cal idd$suffix \
        vout${suffix}_above vout${suffix}_below vout${suffix}_plus vout${suffix}_ground]]
    set trim [expr {int([dict get $found trim$suffix])}]
    set sensitivity [measure::slope_v_per_c [dict get $found vout${suffix}_plus] [dict get $found vout${suffix}_cal] 0.0125]
    set shown [expr {$sensitivity > 1e-3 ? $sensitivity : 1e-3}]
    set vout [dict get $found vout${suffix}_cal]
    set figures [dict create trim $trim code [measure::code $trim] \
        vout_error [expr {$vout - $sensorbench::vref}] \
        code_step [expr {int([dict get $found trim${suffix}_hot]) - $trim}] \
        idd_ua [expr {1e6 * [dict get $found idd$suffix]}] \
        sensitivity $sensitivity \
        residual_c [expr {abs($vout - $sensorbench::vref) / $shown}] \
        power_uw [expr {1e6 * $vdd * [dict get $found idd$suffix]}] \
        ground_c [expr {abs([dict get $found vout${suffix}_ground] - $vout) / $shown}]]
    if {[sensorbench::selftest_room $trim]} {
        dict set figures selftest_step [sensorbench::selftest_step $found $suffix $trim]
    } else {
        dict set figures selftest_step 0
    }
    return $figures
}

# Noise of one pair at its held trim, with the default solver
proc noise_figure {settings folder pair trim sensitivity} {
    set select [lindex [dict get $::cells_of_pair $pair] 2]
    set control [list "noise v(vout) vref dec 20 10 100k" "setplot previous" \
        "set wr_singlescale" "set wr_vecnames" "wrdata noise$pair.txt onoise_spectrum"]
    set deck [sensorbench::hold_deck $settings $trim {} $control 1 $select sparse]
    spicerun::run [sensorbench::write $folder noise$pair.sp $deck]
    set spectrum [wrdata::read [file join $folder noise$pair.txt]]
    return [measure::noise_c_rms [wrdata::vector $spectrum frequency] \
        [wrdata::vector $spectrum onoise_spectrum] 10 100e3 $sensitivity]
}

# Calibration of pair 1 in a transient from the supply ramp, the logic in
# d_cosim, hot block off; done rises at 145.5 us. The pin then takes 50 us to
# settle, so the transient gives only the code, and VOUT's error follows from
# the DC figures: the DC error plus the code's difference times one code's step.
proc transient_figures {settings folder image figures} {
    set vdd [dict get $settings vdd]
    set deck [sensorbench::common [dict merge $settings {ramp 10e-6 hot_current 0}]]
    set probes "v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done)"
    set lines [list "Varith calibration from the supply ramp" $deck "" \
        "vclk clk_source 0 pwl([sensorbench::clock_points $vdd 5e-6 10e-6 0.5e-6 150e-6])" \
        "rclk clk_source clk 1k" \
        "vrst rst_n 0 pwl(0 0 60u 0 60.001u $vdd)" \
        "vstart start 0 pwl(0 0 62u 0 62.001u $vdd 68u $vdd 68.001u 0)" \
        "vsel sel 0 0" \
        {*}[sensorbench::logic_lines $vdd $image] "" \
        ".control" "set num_threads=1" "save $probes" "tran 0.1u 150u 0 0.5u" \
        "set wr_singlescale" "set wr_vecnames" "wrdata transient.txt $probes" ".endc" ".end"]
    spicerun::run [sensorbench::write $folder transient.sp [join $lines "\n"]]
    set waves [wrdata::read [file join $folder transient.txt]]
    if {[lindex [wrdata::vector $waves v(done)] end] < $vdd / 2} {
        return [dict create transient_code -999 transient_error 9 transient_residual_c 99]
    }
    set bits {}
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend bits [lindex [wrdata::vector $waves v(d$bit)] end]
    }
    set code [measure::code [measure::trim_value $bits $vdd]]
    set step [expr {[dict get $figures selftest_step] / (2.0 * $sensorbench::selftest_offset)}]
    set error [expr {[dict get $figures vout_error] + ($code - [dict get $figures code]) * $step}]
    set shown [expr {[dict get $figures sensitivity] > 1e-3 ? [dict get $figures sensitivity] : 1e-3}]
    return [dict create transient_code $code transient_error $error transient_residual_c [expr {abs($error) / $shown}]]
}

# Run one defect's folder and write its figures, per pair, to figures.txt
proc run_one {folder} {
    global limits
    set job [read_file [file join $folder job.txt]]
    set settings [dict get $job settings]
    set vdd [dict get $settings vdd]
    set pairs [dict get $job pairs]
    set control {}
    foreach pair $pairs {
        lappend control {*}[dc_control $settings $pair [expr {$pair == 1 ? "" : 2}]]
    }
    set deck [sensorbench::hold_deck $settings 128 {} $control 0]
    set log [spicerun::run [sensorbench::write $folder dc.sp $deck]]
    set result [dict create]
    foreach pair $pairs {
        set figures [dc_figures $log [expr {$pair == 1 ? "" : 2}] $vdd]
        set verdict [defects::classify $figures $limits]
        if {[dict get $job transient] && ![llength [dict get $verdict flags]] && $pair == 1} {
            set figures [dict merge $figures [transient_figures $settings $folder [dict get $job image] $figures]]
            set verdict [defects::classify $figures $limits]
        }
        if {![llength [dict get $verdict flags]] && [dict get $figures sensitivity] > 0} {
            dict set figures noise_c [noise_figure $settings $folder $pair [dict get $figures trim] \
                [dict get $figures sensitivity]]
        }
        dict set result $pair $figures
    }
    write_file [file join $folder figures.txt] $result
}

if {[lindex $argv 0] eq "--one"} {
    run_one [lindex $argv 1]
    exit 0
}

# Parse the command line: the folder of the good run, the out folder, the record
set usage "usage: tclsh benches/defects.tcl GOOD_FOLDER OUT_FOLDER RECORD ?-j N? ?-count N? ?-resume 0|1?"
if {[llength $argv] < 3} {
    error $usage
}
lassign $argv good out record
set options [dict create -j 8 -count 0 -resume 0]
foreach {key value} [lrange $argv 3 end] {
    if {![dict exists $options $key] || ![string is integer -strict $value] || $value < 0} {
        error "defects: bad option '$key $value'; $usage"
    }
    dict set options $key $value
}
foreach name {header.spice cells.spice} {
    if {![file readable [file join $good $name]]} {
        error "defects: $good holds no $name; run the sense bench there first"
    }
}
set header [file normalize [file join $good header.spice]]
set netlist [file normalize [file join $good cells.spice]]
file mkdir $out
set out [file normalize $out]

# List the defects
set cells [defects::parse [read_file $netlist]]
set sensor [read_file [file join $root design vr_sensor.spice]]
set instances [defects::instances $sensor $cells]
set list [defects::list_all $cells $instances]
if {[dict get $options -count] > 0} {
    set list [lrange $list 0 [expr {[dict get $options -count] - 1}]]
}
puts "defects: [llength $list] defects in [llength $instances] instances"

# Give ngspice the kit's settings and compile the logic once
write_file [file join $out .spiceinit] [join {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
    "set numdgt=10" "set ngbehavior=hsa"} "\n"]
set env(SPICE_USERINIT_DIR) $out
set image [sensorbench::compile_logic $out]

# Write each job's folder: the good part first, then one defect a folder
set jobs {}
set base [dict create header $header netlist $netlist vdd 1.8 delta_t 0]
foreach defect [concat [list [dict create name good cell none]] $list] {
    set name [dict get $defect name]
    set folder [file join $out $name]
    if {[dict get $options -resume] && [file readable [file join $folder figures.txt]]} {
        continue
    }
    file delete -force $folder
    file mkdir $folder
    set settings [dict merge $base [dict create folder $folder]]
    set pairs 1
    set transient 1
    if {$name ne "good"} {
        lassign [defects::apply $cells $sensor $defect] cell top
        dict set settings includes [list [write_file [file join $folder defect.spice] $cell]]
        dict set settings sensor [write_file [file join $folder sensor.spice] $top]
        switch -glob -- [dict get $defect instance] {
            xq_hot2 - xq_ref2 {set pairs 2}
            xmux {set pairs {1 2}}
        }
        set transient [expr {[dict get $defect cell] in {vr_comp vr_bias vr_gain}
            || ([dict get $defect kind] eq "open" && [string match c? [dict get $defect role]])}]
    } else {
        set pairs {1 2}
    }
    file copy -force [file join $out $image] [file join $folder $image]
    write_file [file join $folder job.txt] [dict create settings $settings pairs $pairs transient $transient image $image]
    lappend jobs $name
}

# Run the folders, a number of them at a time, each in its own process
set waiting $jobs
set running 0
set finished 0
proc launch {} {
    global waiting running out options argv0
    while {$running < [dict get $options -j] && [llength $waiting]} {
        set name [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set folder [file join $out $name]
        set channel [open |[list [info nameofexecutable] [file normalize $argv0] --one $folder 2>@1] r]
        set log [open [file join $folder run.log] w]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list done $channel $log $name]
        incr running
    }
}
proc done {channel log name} {
    global running finished jobs
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts $log $message
    }
    close $log
    incr running -1
    incr finished
    puts "defects: $finished of [llength $jobs] done ($name)"
    launch
    if {$running == 0} {
        set ::all_done 1
    }
}
if {[llength $jobs]} {
    launch
    vwait all_done
}

# Read the figures back; a folder without them is a run failure
set rows {}
set failures {}
foreach defect [concat [list [dict create name good cell none instance - kind - where - sites 0]] $list] {
    set name [dict get $defect name]
    set folder [file join $out $name]
    set path [file join $folder figures.txt]
    if {![file readable $path]} {
        set reason "no figures"
        if {[file readable [file join $folder run.log]]} {
            set lines [split [string trim [read_file [file join $folder run.log]]] "\n"]
            set index [lsearch -glob $lines "*spicerun: *"]
            if {$index < 0} {set index [lsearch -glob $lines "*error*"]}
            if {$index >= 0} {set reason [string range [string trim [lindex $lines $index]] 0 160]}
        }
        lappend failures [dict merge $defect [dict create reason $reason]]
        continue
    }
    set result [read_file $path]
    set flags {}
    set harm {}
    foreach {pair figures} $result {
        set verdict [defects::classify $figures $limits]
        lappend flags {*}[dict get $verdict flags]
        lappend harm {*}[dict get $verdict harm]
    }
    set ordered [lmap mode [defects::modes] {expr {$mode in $flags ? $mode : [continue]}}]
    lappend rows [dict merge $defect [dict create result $result flags $ordered harm [lsort -unique $harm]]]
}
set good [lindex $rows 0]
if {[dict get $good name] ne "good" || [llength [dict get $good flags]] || [llength [dict get $good harm]]} {
    error "defects: the good part is not clean: [dict get $good flags] [dict get $good harm]"
}
defects::write_csv [file join $out defects.csv] $rows
defects::write_record $record $rows $failures [llength $list] $limits
puts "defects: wrote [file join $out defects.csv] and $record"
