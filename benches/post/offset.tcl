set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib bitstream.tcl]

set folder $env(SIGNOFF_DIR)
set facts [::bitstream::read_facts [file join $folder facts.txt] {period offset vddd settle count c1 vref}]
set rows [::bitstream::read_table [file join $folder wave.txt] 6]
lassign [::bitstream::record $rows $facts [expr {int([dict get $facts settle])}] [expr {int([dict get $facts count])}]] bits x1
set input [::bitstream::incremental_input $bits {*}$x1 [dict get $facts c1] [dict get $facts vref]]
puts "ones density [format %.4f [::bitstream::density $bits]], x1 [format %.4f [lindex $x1 0]] V to [format %.4f [lindex $x1 1]] V"
puts "offset_mv = [format %.4f [expr {1000.0 * $input}]]"
