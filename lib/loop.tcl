package provide okemod::loop 1.0

namespace eval ::loop {}

# ideal second-order loop of the plan, states in volts
# offset adds to the adder output ahead of the decision, x1 starts at x1_start
proc ::loop::ideal {inputs {offset 0.0} {x1_start 0.0}} {
    set x1 $x1_start
    set x2 0.0
    set bits {}
    set x1_trace {}
    foreach u $inputs {
        lappend x1_trace $x1
        set y [expr {$u + 6.0 * $x1 + 6.0 * $x2 + $offset}]
        set v [expr {$y >= 0 ? 1 : -1}]
        lappend bits [expr {$v > 0 ? 1 : 0}]
        set x2 [expr {$x2 + 0.5 * $x1}]
        set x1 [expr {$x1 + ($u - 1.5 * $v) / 3.0}]
    }
    lappend x1_trace $x1
    return [list $bits $x1_trace]
}
