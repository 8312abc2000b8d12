namespace eval ::verdict {}

# the verdict signoff sim printed for each named row: met, missed, not measured or absent
proc ::verdict::rows {log names} {
    if {![file readable $log]} {
        error "no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set found {}
    foreach line [split $text \n] {
        if {[regexp {^row ([A-Za-z0-9_]+), ([a-z ]+?)(?: on the [a-z ]+)?:} $line -> name state]} {
            if {[dict exists $found $name] && [dict get $found $name] ne $state} {
                error "row $name printed twice, as [dict get $found $name] and $state"
            }
            dict set found $name $state
        }
    }

    set result {}
    foreach name $names {
        if {[dict exists $found $name]} {
            dict set result $name [dict get $found $name]
        } else {
            dict set result $name absent
        }
    }
    return $result
}

# true when every named row was met
proc ::verdict::all_met {verdicts} {
    if {[dict size $verdicts] == 0} {
        error "no rows to judge"
    }
    dict for {name state} $verdicts {
        if {$state ne "met"} {
            return 0
        }
    }
    return 1
}
