# DAC unit current spread, stack against single device
# Usage: tclsh benches/unitspread.tcl FOLDER

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
source [file join $root lib unitspread.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/unitspread.tcl FOLDER"
    exit 2
}
set folder [file normalize [lindex $argv 0]]
file mkdir $folder

set count 300
set seed 1
set target 8.7e-9
set vdd 1.8
set drain_v [expr {$vdd - 0.55}]

# Candidates: NAME {W L DEVICES}
# The kit models pfet_01v8 only up to L = 20.2 um, so one L=60 device has no
# model; the single device keeps the stack's 25.2 um2 of gate and its sigma(Vth).
set candidates {
    stack  {0.42 20 3}
    single {1.26 20 1}
}

# Turn mismatch on as the sign-off header does, at tt
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
set lines [list "Varith DAC unit current spread" \
    ".param MC_MM_SWITCH=1" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
    ".param process_mc_factor=1" ".param mismatch_factor=1"]
foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
              models_bjt models_diodes models_resistors models_capacitors} {
    lappend lines ".include [file join $kit continuous $name.spice]"
}
lappend lines ".include [file join $kit corners tt.spice]" \
    ".include [file join $kit corners tt specialized_cells.spice]" \
    ".option seed=$seed" ".temp 27" "" \
    "vdd vdd 0 $vdd" "vdrain drain 0 $drain_v"

# Draw each candidate's samples, every drain through its own 0 V source and
# all of them through one sum source
dict for {name geometry} $candidates {
    lassign $geometry width length devices
    set area [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    set junctions "ad=$area as=$area pd=$perimeter ps=$perimeter nrd=[expr {0.29 / $width}] nrs=[expr {0.29 / $width}] sa=0 sb=0 sd=0 mult=1"
    lappend lines "" "* $name, $devices x W=$width L=$length" "vgate_$name gate_$name 0 0.75" "vsum_$name sum_$name drain 0"
    for {set sample 0} {$sample < $count} {incr sample} {
        set upper vdd
        for {set device 0} {$device < $devices} {incr device} {
            set lower [expr {$device == $devices - 1 ? "d_${name}_$sample" : "n_${name}_${sample}_$device"}]
            lappend lines "x${name}_${sample}_$device $lower gate_$name $upper vdd sky130_fd_pr__pfet_01v8 W=$width L=$length nf=1 $junctions"
            set upper $lower
        }
        lappend lines "v${name}_$sample d_${name}_$sample sum_$name 0"
    }
}

# Set each candidate's gate for a mean of the target current by a secant
# search on the log of the current, then print every sample. The search
# keeps its values in shell variables, because each op makes a new plot
# that hides the vectors of the one before.
lappend lines "" ".control" "set num_threads=1" "set target = $target"
dict for {name geometry} $candidates {
    lappend lines \
        "alter vgate_$name dc = 0.75" "op" "let mean = i(vsum_$name) / $count" \
        "set gate0 = 0.75" "set mean0 = \$&mean" \
        "alter vgate_$name dc = 0.77" "op" "let mean = i(vsum_$name) / $count" \
        "set gate1 = 0.77" "set mean1 = \$&mean" \
        "repeat 3" \
        "let gate = \$gate1 + (ln(\$target) - ln(\$mean1)) * (\$gate1 - \$gate0) / (ln(\$mean1) - ln(\$mean0))" \
        "set gate0 = \$gate1" "set mean0 = \$mean1" "set gate1 = \$&gate" \
        "alter vgate_$name dc = \$&gate" "op" "let mean = i(vsum_$name) / $count" \
        "set mean1 = \$&mean" \
        "end" \
        "echo gate $name \$gate1 V, mean \$mean1 A"
    for {set sample 0} {$sample < $count} {incr sample} {
        lappend lines "let current = i(v${name}_$sample)" "echo unit $name $sample \$&current"
    }
}
lappend lines ".endc" ".end"

set deck [sensorbench::write $folder unitspread.sp [join $lines "\n"]]
puts "unitspread: $count samples of [join [dict keys $candidates] { and }] at tt, seed $seed"
spicerun::run $deck

# Report each candidate's spread and the ratio to the stack's
set samples [unitspread::read [file join $folder unitspread.log] $count]
set reference {}
dict for {name geometry} $candidates {
    set figures [unitspread::figures [dict get $samples $name]]
    if {abs([dict get $figures mean_na] * 1e-9 / $target - 1) > 0.02} {
        puts stderr [format "unitspread: %s's mean is %.3f nA, not within 2 %% of %.3f nA" \
            $name [dict get $figures mean_na] [expr {$target * 1e9}]]
        exit 1
    }
    if {$reference eq ""} {
        set reference $figures
    }
    puts [format "%s_mean_na = %.4f" $name [dict get $figures mean_na]]
    puts [format "%s_sigma_pct = %.4f" $name [dict get $figures sigma_pct]]
    puts [format "%s_ratio = %.4f" $name [unitspread::ratio $reference $figures]]
}
