# offset left after the trim search: the sample's trim transfer on transistors, the search on the model
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_params.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "trim_search: $name is not set"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set seed [expr {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 1}]

# trim deck of the trim bench, on this corner and sample
# The bench's own deck is reused line for line, so that both read the same circuit. Its
# cell includes give way to the netlist signoff built, and every code's offset at the
# modulator input is written out before the deck ends.
set channel [open [file join $root benches trim.sp] r]
set lines [split [read $channel] \n]
close $channel
set deck [list "trim_search: offset of the sample at every trim code" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
set table_written 0
foreach line [lrange $lines 1 end] {
    if {[regexp {^\.include\s+cells/} $line]} {
        continue
    }
    if {[regexp {^\.endc} $line]} {
        lappend deck "if good > 0" "  let k = 0" "  while k < 64" \
            "    let value = offset\[k\]" "    echo trim_table \$&k \$&value" \
            "    let k = k + 1" "  end" "end"
        set table_written 1
    }
    lappend deck $line
}
if {!$table_written} {
    puts stderr "trim_search: the trim deck has no .endc"
    exit 1
}
if {[catch {::model::run_deck $folder trim_codes [join $deck \n]} log]} {
    puts stderr "trim_search: $log"
    exit 1
}

# offset of each code, every code exactly once
set table [dict create]
foreach line [split $log \n] {
    if {[regexp {^trim_table\s+(\S+)\s+(\S+)\s*$} $line -> code value]} {
        if {![string is double -strict $code] || ![string is double -strict $value]} {
            puts stderr "trim_search: unreadable line '$line'"
            exit 1
        }
        set code [expr {int(round($code))}]
        if {[dict exists $table $code]} {
            puts stderr "trim_search: code $code read twice"
            exit 1
        }
        dict set table $code $value
    } elseif {[regexp {^trim: } $line]} {
        puts stderr "trim_search: $line"
    }
}
if {[dict size $table] != 64} {
    puts stderr "trim_search: the trim deck gave [dict size $table] of 64 codes"
    exit 1
}
set path [file join $folder trim_table.txt]
set channel [open $path w]
for {set code 0} {$code < 64} {incr code} {
    puts $channel "$code [dict get $table $code]"
}
close $channel

# model parameters of this corner
if {[catch {::model::extract [file join $folder model] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_TEMP)} result]} {
    puts stderr "trim_search: $result"
    exit 1
}
lassign $result parameters figures
dict set parameters SEED $seed

# search on the model
set program [file join $folder search.vvp]
if {[catch {exec iverilog -g2012 -DOKEMOD_PARAMS=[::model::overrides $parameters] -o $program \
        [file join $root tb trim_search_tb.sv] [file join $root model okemod_model.sv] \
        [file join $root rtl trim_search.sv] 2>@1} message]} {
    puts stderr "trim_search: iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n $program +trim_table=$path 2>@1} output]} {
    puts stderr "trim_search: vvp failed: $output"
    exit 1
}
if {![regexp {search code (\d+) after (\d+) cycles} $output -> code cycles]} {
    puts stderr "trim_search: the search printed no code: $output"
    exit 1
}

# residual against the best code of the sample
set best 0
foreach candidate [dict keys $table] {
    if {abs([dict get $table $candidate]) < abs([dict get $table $best])} {
        set best $candidate
    }
}
set residual [expr {abs([dict get $table $code])}]
puts [format "search code %d in %d cycles, offset %.4f mV at code 32" $code $cycles [dict get $table 32]]
puts [format "best code %d, %.4f mV" $best [dict get $table $best]]
puts [format "residual_mv = %.4f" $residual]
