package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib portmap.tcl]
set cases [file join $root tests cases]

# Map of the logic's ports in the RTL's order, a distinct net on each
proc logic_map {} {
    set map [dict create VDD vdd VSS 0 clk lclk rst_n n_rst pd pd start n_start cmp cmp load n_load sel n_sel]
    foreach {bus net} {code_in ci win_lo wl win_hi wh trim d code c} {
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            dict set map "$bus\[$bit\]" $net$bit
        }
    }
    dict set map done done
    dict set map in_window win
    dict set map msel msel
    return $map
}

# Instance line of vr_cal from a case file
proc logic_line {name {map {}}} {
    global cases
    if {$map eq ""} {
        set map [logic_map]
    }
    set line [portmap::from_file xlogic [file join $cases $name] vr_cal $map {VDD VSS}]
    puts "portmap: $name gives [string range $line 0 60]..."
    return $line
}

# Port order
test portmap-1 {ports in the extracted order, supplies first and buses ascending, each get their own net} -body {
    logic_line portmap_reordered.spice
} -result [join {xlogic vdd 0 lclk c4 c6 c7 ci6 done win msel n_sel d2 d3 d4 d6 d7 wh2 wh3 wh4 wh5 wh6 wh7
    wl3 wl4 wl5 wl6 wl7 cmp c0 c1 c2 c3 c5 ci0 ci1 ci2 ci3 ci4 ci5 ci7 n_load pd n_rst n_start
    d0 d1 d5 wh0 wh1 wl0 wl1 wl2 vr_cal} " "]

test portmap-2 {the map's own order does not matter} -body {
    set map [logic_map]
    set reversed [dict create]
    foreach key [lreverse [dict keys $map]] {
        dict set reversed $key [dict get $map $key]
    }
    expr {[logic_line portmap_reordered.spice $reversed] eq [logic_line portmap_reordered.spice $map]}
} -result 1

test portmap-3 {the ports are read across continuation lines} -body {
    set channel [open [file join $cases portmap_reordered.spice]]
    set ports [portmap::ports [read $channel] vr_cal]
    close $channel
    list [llength $ports] [lrange $ports 0 2] [lindex $ports end]
} -result {52 {VDD VSS clk} {win_lo[2]}}

# Refused netlists
test portmap-4 {a netlist missing a port fails} -body {
    logic_line portmap_missing_port.spice
} -returnCodes error -result "portmap: vr_cal has no port rst_n in [file join $cases portmap_missing_port.spice]"

test portmap-5 {a netlist missing a supply fails} -body {
    logic_line portmap_missing_supply.spice
} -returnCodes error -result "portmap: vr_cal has no supply port VSS in [file join $cases portmap_missing_supply.spice]"

test portmap-6 {a garbled .subckt line fails} -body {
    logic_line portmap_garbled.spice
} -returnCodes error -result "portmap: vr_cal has a garbled port 'code\[6' in [file join $cases portmap_garbled.spice]"

test portmap-7 {a netlist without a .subckt line of the cell fails} -body {
    logic_line portmap_absent.spice
} -returnCodes error -result "portmap: no .subckt line of vr_cal in [file join $cases portmap_absent.spice]"

test portmap-8 {a netlist cut off before .ends fails} -body {
    logic_line portmap_unended.spice
} -returnCodes error -result "portmap: vr_cal has no .ends in [file join $cases portmap_unended.spice]"

test portmap-9 {a cell defined twice fails} -body {
    logic_line portmap_twice.spice
} -returnCodes error -result "portmap: vr_cal is defined twice in [file join $cases portmap_twice.spice]"

test portmap-10 {a missing netlist file fails} -body {
    logic_line portmap_nonexistent.spice
} -returnCodes error -result "portmap: no netlist [file join $cases portmap_nonexistent.spice]"

# Refused maps
test portmap-11 {a map naming a port that the subcircuit lacks fails} -body {
    logic_line portmap_reordered.spice [dict merge [logic_map] {sel2 n_sel2}]
} -returnCodes error -result "portmap: vr_cal has no port sel2 in [file join $cases portmap_reordered.spice]"

test portmap-12 {a port left out of the map fails} -body {
    logic_line portmap_reordered.spice [dict remove [logic_map] cmp]
} -returnCodes error -result "portmap: port cmp of vr_cal has no net in the map in [file join $cases portmap_reordered.spice]"

test portmap-13 {a port named twice in the map, in either case, fails} -body {
    logic_line portmap_reordered.spice [dict merge [logic_map] {CLK clk}]
} -returnCodes error -result "portmap: the map names port CLK twice in [file join $cases portmap_reordered.spice]"

test portmap-14 {a supply missing from the list of ports fails before any other port} -body {
    portmap::instance xlogic vr_cal {clk VDD} {clk lclk VDD vdd} {VDD VSS}
} -returnCodes error -result {portmap: vr_cal has no supply port VSS}

test portmap-15 {a .subckt line with no ports fails} -body {
    portmap::ports ".subckt vr_cal\n.ends" vr_cal
} -returnCodes error -result {portmap: vr_cal has no ports}

cleanupTests
