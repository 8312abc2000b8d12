set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib bitstream.tcl]

set folder $env(SIGNOFF_DIR)
set facts [::bitstream::read_facts [file join $folder facts.txt] {period offset strobe p2_end vdda vddd settle count vref vin}]
set rows [::bitstream::read_table [file join $folder wave.txt] 16]
set record [::bitstream::cycles $rows $facts [expr {int([dict get $facts settle])}] [expr {int([dict get $facts count])}]]
set density [::bitstream::density [dict get $record bits]]
set ideal [expr {(1.0 + [dict get $facts vin] / [dict get $facts vref]) / 2.0}]
puts "ones density [format %.5f $density] against [format %.5f $ideal]"
puts "density_error_pct = [format %.4f [expr {100.0 * abs($density - $ideal)}]]"
foreach {name value} [::bitstream::loop_figures $record] {
    puts "$name = $value"
}

# model half: the corner of this run, parameters from block simulations, the same input and length
source [file join $root scripts model_params.tcl]
set channel [open [file join $folder run.sp] r]
set deck [split [read $channel] \n]
close $channel
set end [lsearch -regexp $deck {^\.include\s+cells\.spice\s*$}]
if {$end < 2} {
    puts stderr "dc: run.sp has no corner lines ahead of its cells"
    exit 1
}
set model_folder [file join $folder model]
file mkdir $model_folder
set header [file join $model_folder header.spice]
set channel [open $header w]
puts $channel [join [lrange $deck 1 [expr {$end - 1}]] \n]
close $channel
set temp [lindex [regexp -inline -line {^\.temp\s+(\S+)} [join $deck \n]] 1]
if {![string is double -strict $temp]} {
    puts stderr "dc: run.sp gives no temperature"
    exit 1
}
if {[catch {::model::extract $model_folder $header [file join $folder cells.spice] $temp} result]} {
    puts stderr "dc: $result"
    exit 1
}
set parameters [lindex $result 0]
set program [file join $model_folder dc.vvp]
if {[catch {exec iverilog -g2012 -DOKEMOD_PARAMS=[::model::overrides $parameters] -o $program \
        [file join $root model dc_tb.sv] [file join $root model okemod_model.sv] 2>@1} message]} {
    puts stderr "dc: iverilog failed: $message"
    exit 1
}
set settle [expr {int([dict get $facts settle])}]
set count [expr {int([dict get $facts count])}]
if {[catch {exec vvp -n $program +vin=[dict get $facts vin] +count=$count +settle=$settle 2>@1} output]
        || ![regexp {ones (\d+) of (\d+)} $output -> ones counted] || $counted != $count} {
    puts stderr "dc: the model gave no count: $output"
    exit 1
}
set model_density [expr {double($ones) / $count}]
puts "model ones density [format %.5f $model_density] against [format %.5f $density] on transistors"
puts "model_gap_pct = [format %.4f [expr {100.0 * abs($model_density - $density)}]]"
