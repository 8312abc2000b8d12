set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib bitstream.tcl]

set folder $env(SIGNOFF_DIR)
set facts [::bitstream::read_facts [file join $folder facts.txt] {period offset strobe p2_end vdda vddd settle count}]
set rows [::bitstream::read_table [file join $folder wave.txt] 16]
set record [::bitstream::cycles $rows $facts [expr {int([dict get $facts settle])}] [expr {int([dict get $facts count])}]]
foreach {name value} [::bitstream::loop_figures $record] {
    puts "$name = $value"
}
