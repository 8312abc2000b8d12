package provide okemod::model 1.0

namespace eval ::model {}

# lines of an ngspice log that void its results
proc ::model::spice_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such (vector|command)|is not a valid|undefined parameter|unable to open|too (few|many) parameters|failed!|not available or has zero length|no convergence|without convergence} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# figures printed as "param NAME VALUE", each name exactly once, finite and above zero
proc ::model::log_values {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*param\s+(\w+)\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $values $name]} {
            error "model: $name printed twice"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300 || $value <= 0.0} {
            error "model: $name = '$value' is not a positive number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model: $name was not printed"
        }
    }
    return $values
}

# cap_cmim instances of one subcircuit between two nets, as a list of {w l} in metres
# the plates may be given in either order
proc ::model::capacitors {netlist cell net_a net_b} {
    set inside 0
    set found 0
    set sizes {}
    foreach line [split [string map {"\n+" " "} $netlist] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* [lindex $words 0]] || [lindex $words 3] ne "cap_cmim"} {
            continue
        }
        set plates [lrange $words 1 2]
        if {$plates ne [list $net_a $net_b] && $plates ne [list $net_b $net_a]} {
            continue
        }
        set size {}
        foreach key {w l} {
            set value ""
            foreach word [lrange $words 4 end] {
                regexp "^$key=(\\S+)\$" $word -> value
            }
            lappend size [::model::spice_number $value]
        }
        lappend sizes $size
    }
    if {$found != 1} {
        error "model: the netlist defines subcircuit $cell $found times"
    }
    if {[llength $sizes] == 0} {
        error "model: no cap_cmim between $net_a and $net_b in $cell"
    }
    return $sizes
}

# a spice number with its scale suffix
proc ::model::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "model: '$text' is not a spice number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# thermal density and flicker density at 1 hz from two points of s(f) = en^2 + kf^2 / f
proc ::model::noise_fit {f_low density_low f_high density_high} {
    if {$f_low <= 0.0 || $f_high <= $f_low} {
        error "model: noise points at $f_low and $f_high Hz are not ordered"
    }
    set flicker [expr {($density_low ** 2 - $density_high ** 2) / (1.0 / $f_low - 1.0 / $f_high)}]
    set thermal [expr {$density_high ** 2 - $flicker / $f_high}]
    if {$flicker <= 0.0 || $thermal <= 0.0} {
        error "model: densities $density_low at $f_low Hz and $density_high at $f_high Hz fit no thermal and flicker pair"
    }
    return [list [expr {sqrt($thermal)}] [expr {sqrt($flicker)}]]
}

# top-plate and summing-node parasitics from the feedback factors of the two networks
# beta_p1 = ci / (ci + cg) with the top plate away, beta_p2 = ci / (ci + cs + cp + cg)
proc ::model::parasitics {ci cs beta_p1 beta_p2} {
    set cg [expr {$ci * (1.0 / $beta_p1 - 1.0)}]
    set cp [expr {$ci * (1.0 / $beta_p2 - 1.0 / $beta_p1) - $cs}]
    if {$cg < 0.0 || $cp < 0.0} {
        error "model: feedback factors $beta_p1 and $beta_p2 leave a negative parasitic against cs $cs and ci $ci"
    }
    return [list $cp $cg]
}

# the slower of the two slew directions
proc ::model::slew {rise fall} {
    if {$rise <= 0.0 || $fall <= 0.0} {
        error "model: slew rates $rise and $fall must both be positive"
    }
    return [expr {min($rise, $fall)}]
}

# parameter overrides of okemod_model, as an iverilog define
proc ::model::overrides {parameters} {
    set items {}
    dict for {name value} $parameters {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {
            error "model: '$name' is no parameter name"
        }
        if {![string is double -strict $value]} {
            error "model: $name = '$value' is not a number"
        }
        if {![string is integer -strict $value]} {
            set value [format %.6e $value]
        }
        lappend items ".$name\($value\)"
    }
    return "#([join $items ,])"
}

# bitstream file of 0 and 1 characters as bipolar samples
proc ::model::read_bits {path count} {
    if {![file readable $path]} {
        error "model: no bitstream file $path"
    }
    set channel [open $path r]
    set text [string map {"\n" ""} [read $channel]]
    close $channel
    if {![regexp {^[01]*$} $text]} {
        error "model: $path holds characters other than 0 and 1"
    }
    if {[string length $text] != $count} {
        error "model: $path holds [string length $text] bits, not $count"
    }
    return [string trim [string map {0 "-1.0 " 1 "1.0 "} $text]]
}
