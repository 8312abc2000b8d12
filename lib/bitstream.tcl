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

# bits and differential x1 of cycles first..first+count, sampled late in p1
#
# The deck's grid holds a point a quarter period before each falling clk edge.
# There bs still carries the previous cycle's decision and x1 has settled.
proc ::bitstream::record {rows facts first count} {
    set period [dict get $facts period]
    set offset [dict get $facts offset]
    set tolerance [expr {$period / 16.0}]
    set times [::bitstream::cycle_times $period [expr {$first + 1}] $count $offset]
    set levels [::bitstream::at_times $rows 0 1 $times $tolerance]
    set bits [::bitstream::decisions $levels [dict get $facts vddd]]
    set ends [::bitstream::cycle_times $period $first 2 $offset]
    lset ends 1 [expr {($first + $count) * $period + $offset}]
    set x1 {}
    foreach p [::bitstream::at_times $rows 2 3 $ends $tolerance] n [::bitstream::at_times $rows 4 5 $ends $tolerance] {
        lappend x1 [expr {$p - $n}]
    }
    return [list $bits $x1]
}
