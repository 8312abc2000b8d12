set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib bitstream.tcl]

set folder $env(SIGNOFF_DIR)
set facts [::bitstream::read_facts [file join $folder facts.txt] {period offset strobe p2_end vdda vddd settle count c1 vref}]
set rows [::bitstream::read_table [file join $folder wave.txt] 16]
set record [::bitstream::cycles $rows $facts [expr {int([dict get $facts settle])}] [expr {int([dict get $facts count])}]]
set bits [dict get $record bits]
set x1 [dict get $record x1_ends]
set input [::bitstream::incremental_input $bits {*}$x1 [dict get $facts c1] [dict get $facts vref]]
puts "ones density [format %.4f [::bitstream::density $bits]], x1 [format %.4f [lindex $x1 0]] V to [format %.4f [lindex $x1 1]] V"
puts "offset_mv = [format %.4f [expr {1000.0 * $input}]]"
foreach {name value} [::bitstream::loop_figures $record] {
    puts "$name = $value"
}
