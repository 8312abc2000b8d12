set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib bitstream.tcl]

set folder $env(SIGNOFF_DIR)
set facts [::bitstream::read_facts [file join $folder facts.txt] {period offset vddd settle count vref vin}]
set rows [::bitstream::read_table [file join $folder wave.txt] 6]
lassign [::bitstream::record $rows $facts [expr {int([dict get $facts settle])}] [expr {int([dict get $facts count])}]] bits x1
set density [::bitstream::density $bits]
set ideal [expr {(1.0 + [dict get $facts vin] / [dict get $facts vref]) / 2.0}]
puts "ones density [format %.5f $density] against [format %.5f $ideal]"
puts "density_error_pct = [format %.4f [expr {100.0 * abs($density - $ideal)}]]"
