# SNDR of the ideal loop on the sine's record under small offsets and start states
# usage: tclsh scripts/sine_spread.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib dft.tcl]
source [file join $root lib bitstream.tcl]
source [file join $root lib loop.tcl]

# -6 dBFS at bin 2 of 2,048 counted cycles after 32
set pi [expr {acos(-1.0)}]
set sine {}
for {set n 0} {$n < 2080} {incr n} {
    lappend sine [expr {0.75 * sin(2.0 * $pi * 2 * ($n - 32) / 2048.0)}]
}

set figures {}
foreach offset {0.0 0.0005 -0.0005 0.001 -0.001 0.002 -0.002 0.005 -0.005 0.01 -0.01 0.02 -0.02} {
    foreach start {0.0 0.001 -0.001 0.01} {
        set bits [lrange [lindex [::loop::ideal $sine $offset $start] 0] 32 end]
        set sndr [::dft::sndr [::bitstream::bipolar $bits] 2 1 8]
        lappend figures $sndr
        puts [format "offset %7.4f V  x1 start %6.3f V  sndr %.2f dB" $offset $start $sndr]
    }
}
set sorted [lsort -real $figures]
puts [format "sndr from %.2f to %.2f dB over %d loops" [lindex $sorted 0] [lindex $sorted end] [llength $sorted]]
