# Figures of the decision bench: VO's error at the comparator's decision, and
# the time from the decision to the logic's clock edge

package require Tcl 8.6
namespace eval decision {}

# Refuse a value that is not a finite number
proc decision::number {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        error "decision: $name is not a number: \"$value\""
    }
    return $value
}

# VO's distance from its settled value at each decision, in code steps. The
# trial after the floor is the trim, which settles at vo_trim; the trial after
# the ceiling is one code up, which settles at vo_next. A code up lowers VO, so
# a step that is not positive is refused.
proc decision::errors {vo_trim vo_next vo_after_floor vo_after_ceiling} {
    foreach name {vo_trim vo_next vo_after_floor vo_after_ceiling} {
        number $name [set $name]
    }
    set step [expr {$vo_trim - $vo_next}]
    if {$step <= 0} {
        error "decision: one code up raised VO by [expr {-$step}] V"
    }
    set floor [expr {abs($vo_after_floor - $vo_trim) / $step}]
    set ceiling [expr {abs($vo_after_ceiling - $vo_next) / $step}]
    return [dict create step $step floor $floor ceiling $ceiling worst [expr {max($floor, $ceiling)}]]
}

# CLK's high time in seconds from a bench parameter in microseconds, 0.5 us
# when the parameter is unset or empty
proc decision::pulse_width {text} {
    if {[string trim $text] eq ""} {
        return 0.5e-6
    }
    number clk_high_us $text
    if {$text <= 0 || $text >= 5} {
        error "decision: CLK high for $text us lies outside 0 to 5 us, half the 10 us period"
    }
    return [expr {$text * 1e-6}]
}

# The least time from CMP's change to LCLK's rise over the decisions. Each
# entry is a rising edge of CLK, the time CMP changed after it and the time
# LCLK rose after it. CMP must change within 100 ns of the rising edge, and
# LCLK must rise after CMP, no earlier than CLK's fall (the edge plus the
# pulse width) and within 100 ns of it, or the decision was not the one the
# logic took.
proc decision::margin {decisions width} {
    number width $width
    if {$width <= 0} {
        error "decision: the pulse width $width s is not positive"
    }
    if {[llength $decisions] == 0 || [llength $decisions] % 3 != 0} {
        error "decision: expected triples of edge, CMP and LCLK times, got \"$decisions\""
    }
    set least {}
    foreach {edge cmp lclk} $decisions {
        foreach name {edge cmp lclk} {
            number $name [set $name]
        }
        set fall [expr {$edge + $width}]
        if {$cmp < $edge || $cmp > $edge + 100e-9 || $lclk <= $cmp || $lclk < $fall || $lclk > $fall + 100e-9} {
            error [format "decision: at the %.3f us edge CMP changed at %.4f us and LCLK rose at %.4f us, with CLK falling at %.4f us" \
                [expr {1e6 * $edge}] [expr {1e6 * $cmp}] [expr {1e6 * $lclk}] [expr {1e6 * $fall}]]
        }
        set margin [expr {$lclk - $cmp}]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return $least
}
