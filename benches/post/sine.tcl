set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib bitstream.tcl]
source [file join $root lib dft.tcl]

set folder $env(SIGNOFF_DIR)
set facts [::bitstream::read_facts [file join $folder facts.txt] {period offset strobe p2_end vdda vddd settle count tone band_hz}]
set rows [::bitstream::read_table [file join $folder wave.txt] 16]
set count [expr {int([dict get $facts count])}]
set record [::bitstream::cycles $rows $facts [expr {int([dict get $facts settle])}] $count]
set samples [::bitstream::bipolar [dict get $record bits]]
lassign [::dft::band $count [expr {1.0 / [dict get $facts period]}] 0.0 [dict get $facts band_hz]] first last
set tone [expr {int([dict get $facts tone])}]

# spectrum for the plot, in dBFS of a full-scale tone
set full [expr {($count / 4.0) ** 2}]
set channel [open [file join $folder spectrum.txt] w]
set bin 0
foreach power [::dft::bin_powers $samples 0 [expr {$count / 2 - 1}]] {
    puts $channel "[expr {$bin / double($count) / [dict get $facts period]}] [expr {10.0 * log10(max($power, 1e-30) / $full)}]"
    incr bin
}
close $channel

puts "band bins $first to $last, tone at bin $tone"
puts "sndr_db = [format %.2f [::dft::sndr $samples $tone $first $last]]"
puts "sndr_applied_db = [format %.2f [::dft::sndr [::bitstream::bipolar [dict get $record decisions]] $tone $first $last]]"
foreach {name value} [::bitstream::loop_figures $record] {
    puts "$name = $value"
}
