package provide okemod::bitstream 1.0

namespace eval ::bitstream {}

# numeric table from ngspice wrdata, every row with the same column count
proc ::bitstream::read_table {path columns} {
    if {![file readable $path]} {
        error "bitstream: no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "bitstream: $path line $number has [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![::bitstream::is_number $field]} {
                error "bitstream: $path line $number holds '$field', which is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "bitstream: $path holds no data"
    }
    return $rows
}

# a finite decimal number, as wrdata prints it (nan and inf are refused)
proc ::bitstream::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# value of column at each time, from the row whose time lies within tolerance
proc ::bitstream::at_times {rows time_column value_column times tolerance} {
    set values {}
    set index 0
    set count [llength $rows]
    foreach time $times {
        while {$index < $count && [lindex $rows $index $time_column] < $time - $tolerance} {
            incr index
        }
        if {$index >= $count || abs([lindex $rows $index $time_column] - $time) > $tolerance} {
            error "bitstream: no sample within $tolerance s of t = $time s"
        }
        lappend values [lindex $rows $index $value_column]
    }
    return $values
}

# logic levels to bits; a level between 20% and 80% of the supply is undecided
proc ::bitstream::decisions {levels supply} {
    set bits {}
    foreach level $levels {
        if {$level > 0.8 * $supply} {
            lappend bits 1
        } elseif {$level < 0.2 * $supply} {
            lappend bits 0
        } else {
            error "bitstream: level $level V is neither 0 nor 1 on a $supply V supply"
        }
    }
    return $bits
}

proc ::bitstream::density {bits} {
    set count [llength $bits]
    if {$count == 0} {
        error "bitstream: no bits to count"
    }
    set ones 0
    foreach bit $bits {
        if {$bit != 0 && $bit != 1} {
            error "bitstream: '$bit' is not a bit"
        }
        incr ones $bit
    }
    return [expr {double($ones) / $count}]
}

# mean input in volts over the bits, from charge balance in integrator 1
#
# Summing x1[n+1] = x1[n] + c1 (u - v[n] vref) over the record gives the mean
# of u exactly, whatever the record length.
proc ::bitstream::incremental_input {bits x1_first x1_last c1 vref} {
    set count [llength $bits]
    set mean [expr {2.0 * [::bitstream::density $bits] - 1.0}]
    return [expr {$vref * $mean + ($x1_last - $x1_first) / ($c1 * $count)}]
}

# clock-edge times of count cycles from first, with an offset into each cycle
proc ::bitstream::cycle_times {period first count offset} {
    set times {}
    for {set cycle $first} {$cycle < $first + $count} {incr cycle} {
        lappend times [expr {$cycle * $period + $offset}]
    }
    return $times
}

# bits to the bipolar values -1 and +1
proc ::bitstream::bipolar {bits} {
    set values {}
    foreach bit $bits {
        lappend values [expr {2 * $bit - 1}]
    }
    return $values
}

# run facts a deck writes as 'name value' lines, checked against the names expected
proc ::bitstream::read_facts {path names} {
    if {![file readable $path]} {
        error "bitstream: no facts file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set facts [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 || ![::bitstream::is_number [lindex $fields 1]]} {
            error "bitstream: $path has the line '$line', not 'name number'"
        }
        dict set facts [lindex $fields 0] [lindex $fields 1]
    }
    foreach name $names {
        if {![dict exists $facts $name]} {
            error "bitstream: $path gives no $name"
        }
    }
    return $facts
}

# per-cycle samples of a whole-modulator record
#
# Cycle n starts at the rise of clk, n periods into the run. The deck's grid holds a point
# at each offset within a cycle: offset (late in p1, where bs still carries the previous
# cycle's decision and both states hold), strobe (the adder output just before the
# comparator strobes) and p2_end (the decision that gates the references, and x1 after
# integration). The columns are time and value pairs of bs, dp, yp, yn, x1p, x1n, x2p, x2n.
proc ::bitstream::cycles {rows facts first count} {
    set period [dict get $facts period]
    set tolerance [expr {$period / 64.0}]
    set in_p1 [::bitstream::cycle_times $period $first $count [dict get $facts offset]]
    set next_p1 [::bitstream::cycle_times $period [expr {$first + 1}] $count [dict get $facts offset]]
    set strobe [::bitstream::cycle_times $period $first $count [dict get $facts strobe]]
    set next_strobe [::bitstream::cycle_times $period [expr {$first + 1}] $count [dict get $facts strobe]]
    set p2_end [::bitstream::cycle_times $period $first $count [dict get $facts p2_end]]
    set ends [list [lindex $in_p1 0] [expr {[lindex $in_p1 end] + $period}]]

    set sample [list apply {{rows tolerance times column} {
        ::bitstream::at_times $rows [expr {$column - 1}] $column $times $tolerance
    }} $rows $tolerance]
    set difference [list apply {{sample times plus minus} {
        set values {}
        foreach p [{*}$sample $times $plus] n [{*}$sample $times $minus] {
            lappend values [expr {$p - $n}]
        }
        return $values
    }} $sample]

    dict set record bits [::bitstream::decisions [{*}$sample $next_p1 1] [dict get $facts vddd]]
    dict set record decisions [::bitstream::decisions [{*}$sample $p2_end 3] [dict get $facts vdda]]
    dict set record adder [{*}$difference $strobe 5 7]
    dict set record x1_ends [{*}$difference $ends 9 11]
    dict set record x1 [{*}$difference $in_p1 9 11]
    dict set record x2 [{*}$difference $in_p1 13 15]
    dict set record x1_p2_end [{*}$difference $p2_end 9 11]
    dict set record x1_next_strobe [{*}$difference $next_strobe 9 11]
    return $record
}

# two lists that are compared item by item must be equally long and not empty
proc ::bitstream::paired {first second first_name second_name} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "bitstream: [llength $first] $first_name against [llength $second] $second_name"
    }
}

# cycles whose decision disagrees with the sign of an adder output beyond threshold
proc ::bitstream::decision_errors {adder decisions threshold} {
    ::bitstream::paired $adder $decisions "adder samples" decisions
    set errors 0
    foreach y $adder bit $decisions {
        if {abs($y) > $threshold && ($y > 0) != ($bit == 1)} {
            incr errors
        }
    }
    return $errors
}

# positions where two bit sequences differ
proc ::bitstream::bit_errors {first second} {
    ::bitstream::paired $first $second bits bits
    set errors 0
    foreach a $first b $second {
        if {$a != $b} {
            incr errors
        }
    }
    return $errors
}

# largest magnitude of a change from one sample to its partner
proc ::bitstream::largest_change {before after} {
    ::bitstream::paired $before $after samples samples
    set largest 0.0
    foreach a $before b $after {
        set largest [expr {max($largest, abs($b - $a))}]
    }
    return $largest
}

proc ::bitstream::peak {values} {
    if {[llength $values] == 0} {
        error "bitstream: no values for a peak"
    }
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# loop health of a record, as figure and value pairs
#
# A loop that runs a large limit cycle still lands near the ideal ones density, so these
# show what the density cannot: wrong decisions, a bitstream that differs from what the
# loop applied, a state that moves while it should hold, and the state swings.
proc ::bitstream::loop_figures {record} {
    set adder_threshold 0.150
    return [list \
        decision_errors [::bitstream::decision_errors [dict get $record adder] [dict get $record decisions] $adder_threshold] \
        bs_errors [::bitstream::bit_errors [dict get $record bits] [dict get $record decisions]] \
        x1_hold_mv [format %.3f [expr {1000.0 * [::bitstream::largest_change [dict get $record x1_p2_end] [dict get $record x1_next_strobe]]}]] \
        x1_peak_v [format %.4f [::bitstream::peak [dict get $record x1]]] \
        x2_peak_v [format %.4f [::bitstream::peak [dict get $record x2]]]]
}

# the worse of two runs' loop figures, figure by figure (every one is judged by a maximum)
proc ::bitstream::worse_figures {first second} {
    set worse {}
    foreach {name value} $first {other_name other} $second {
        if {$name ne $other_name} {
            error "bitstream: figure $name set against $other_name"
        }
        lappend worse $name [expr {max($value, $other)}]
    }
    return $worse
}
