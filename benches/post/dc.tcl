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
