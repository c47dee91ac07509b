# Instance lines by port name

package require Tcl 8.6
namespace eval portmap {}

# Ports of a subcircuit, in the order of its .subckt line and its continuation
# lines. A subcircuit that is missing, defined twice, never ended, or that has
# no ports, a repeated port or a port name that is not a plain net or bus bit
# raises an error. Names compare without case, as in SPICE.
proc portmap::ports {text cell} {
    set found {}
    set ports {}
    set state outside
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$state eq "header"} {
            if {[string index $line 0] eq "+"} {
                lappend ports {*}[regexp -inline -all {\S+} [string range $line 1 end]]
                continue
            }
            set state body
        }
        if {[regexp -nocase {^\.subckt(\s|$)} $line]} {
            set name [lindex [regexp -inline -nocase {^\.subckt\s+(\S+)} $line] 1]
            if {$name eq ""} {
                error "portmap: a .subckt line names no subcircuit: '$line'"
            }
            if {[string equal -nocase $name $cell]} {
                if {$state ne "outside"} {
                    error "portmap: $cell is defined twice"
                }
                set state header
                set ports [lrange [regexp -inline -all {\S+} $line] 2 end]
            }
            continue
        }
        if {$state eq "body" && [regexp -nocase {^\.ends(\s|$)} $line]} {
            set state ended
        }
    }
    if {$state eq "outside"} {
        error "portmap: no .subckt line of $cell"
    }
    if {$state ne "ended"} {
        error "portmap: $cell has no .ends"
    }
    if {[llength $ports] == 0} {
        error "portmap: $cell has no ports"
    }
    set seen [dict create]
    foreach port $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $port]} {
            error "portmap: $cell has a garbled port '$port'"
        }
        set key [string tolower $port]
        if {[dict exists $seen $key]} {
            error "portmap: $cell has port $port twice"
        }
        dict set seen $key 1
    }
    return $ports
}

# Instance line of a subcircuit with its ports taken from a map of port name
# to net. Every supply must be a port, every port must have a net, and every
# name in the map must be a port.
proc portmap::instance {instance cell ports map supplies} {
    set nets [dict create]
    set names [dict create]
    dict for {port net} $map {
        set key [string tolower $port]
        if {[dict exists $nets $key]} {
            error "portmap: the map names port $port twice"
        }
        if {![regexp {^[^\s=]+$} $net]} {
            error "portmap: port $port has no valid net ('$net')"
        }
        dict set nets $key $net
        dict set names $key $port
    }
    set lower [lmap port $ports {string tolower $port}]
    foreach supply $supplies {
        if {[string tolower $supply] ni $lower} {
            error "portmap: $cell has no supply port $supply"
        }
    }
    dict for {key port} $names {
        if {$key ni $lower} {
            error "portmap: $cell has no port $port"
        }
    }
    set line [list $instance]
    foreach port $ports {
        set key [string tolower $port]
        if {![dict exists $nets $key]} {
            error "portmap: port $port of $cell has no net in the map"
        }
        lappend line [dict get $nets $key]
    }
    lappend line $cell
    return [join $line " "]
}

# Instance line of a subcircuit read from a netlist file.
proc portmap::from_file {instance netlist cell map supplies} {
    if {![file readable $netlist]} {
        error "portmap: no netlist $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {[catch {portmap::ports $text $cell} ports]} {
        error "$ports in $netlist"
    }
    if {[catch {portmap::instance $instance $cell $ports $map $supplies} line]} {
        error "$line in $netlist"
    }
    return $line
}
