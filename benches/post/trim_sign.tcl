set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib bitstream.tcl]

set folder $env(SIGNOFF_DIR)
set facts [::bitstream::read_facts [file join $folder facts.txt] {period offset vddd settle count c1 vref}]
set settle [expr {int([dict get $facts settle])}]
set count [expr {int([dict get $facts count])}]
foreach code {16 48} {
    set rows [::bitstream::read_table [file join $folder wave$code.txt] 6]
    lassign [::bitstream::record $rows $facts $settle $count] bits x1
    set offset($code) [expr {1000.0 * [::bitstream::incremental_input $bits {*}$x1 [dict get $facts c1] [dict get $facts vref]]}]
    puts "code $code: offset [format %.4f $offset($code)] mV"
}
puts "trim_delta_mv = [format %.4f [expr {$offset(48) - $offset(16)}]]"
