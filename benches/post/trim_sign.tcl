set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib bitstream.tcl]

set folder $env(SIGNOFF_DIR)
set facts [::bitstream::read_facts [file join $folder facts.txt] {period offset strobe p2_end vdda vddd settle count c1 vref}]
set settle [expr {int([dict get $facts settle])}]
set count [expr {int([dict get $facts count])}]
foreach code {16 48} {
    set rows [::bitstream::read_table [file join $folder wave$code.txt] 16]
    set record($code) [::bitstream::cycles $rows $facts $settle $count]
    set bits [dict get $record($code) bits]
    set offset($code) [expr {1000.0 * [::bitstream::incremental_input $bits {*}[dict get $record($code) x1_ends] [dict get $facts c1] [dict get $facts vref]]}]
    puts "code $code: offset [format %.4f $offset($code)] mV"
}
puts "trim_delta_mv = [format %.4f [expr {$offset(48) - $offset(16)}]]"

# loop health, the worse of the two runs
foreach {name value} [::bitstream::worse_figures [::bitstream::loop_figures $record(16)] [::bitstream::loop_figures $record(48)]] {
    puts "$name = $value"
}
