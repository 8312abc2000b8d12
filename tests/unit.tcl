set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib dft.tcl]
source [file join $root lib bitstream.tcl]

set passed 0
set failed 0
set misses {}

proc expect {name script check} {
    global passed failed
    if {[catch {uplevel #0 $script} result]} {
        set result "error: $result"
    }
    if {[uplevel #0 [list apply [list {result} [list expr $check]] $result]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: got $result"
    }
}

proc expect_error {name script pattern} {
    global passed failed
    if {[catch {uplevel #0 $script} result] && [string match $pattern $result]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: expected an error like '$pattern', got '$result'"
    }
}

# tones at whole bins, cosine phase
proc tones {count spec} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set x 0.0
        foreach {bin amplitude} $spec {
            set x [expr {$x + $amplitude * cos(2.0 * $pi * $bin * $n / $count + 0.3)}]
        }
        lappend samples $x
    }
    return $samples
}

# ideal second-order modulator of the plan's loop, states in volts
proc ideal_modulator {inputs} {
    set x1 0.0
    set x2 0.0
    set bits {}
    set x1_trace {}
    foreach u $inputs {
        lappend x1_trace $x1
        set y [expr {$u + 6.0 * $x1 + 6.0 * $x2}]
        set v [expr {$y >= 0 ? 1 : -1}]
        lappend bits [expr {$v > 0 ? 1 : 0}]
        set x2 [expr {$x2 + 0.5 * $x1}]
        set x1 [expr {$x1 + ($u - 1.5 * $v) / 3.0}]
    }
    lappend x1_trace $x1
    return [list $bits $x1_trace]
}

# dft: one interfering tone 40 dB down
expect dft_tone_40db {::dft::sndr [tones 1024 {5 1.0 11 0.01}] 5 2 16} {abs($result - 40.0) < 0.01}

# dft: two interferers double the noise power
expect dft_noise_power {::dft::sndr [tones 1024 {7 0.5 3 0.005 13 0.005}] 7 2 16} {abs($result - 36.9897) < 0.01}

# dft: a tone three bins off the signal counts as noise
expect dft_neighbour_bin {::dft::sndr [tones 1024 {5 1.0 8 0.1}] 5 2 16} {abs($result - 20.0) < 0.01}

# dft: a tone above the band is not counted
expect dft_out_of_band {::dft::sndr [tones 1024 {5 1.0 40 1.0 11 0.001}] 5 2 16} {abs($result - 60.0) < 0.01}

# dft: a strong blocker between bins stays out of the band under the window
set pi [expr {acos(-1.0)}]
set blocked {}
foreach x [tones 1024 {5 1.0 11 0.0001}] n [lsearch -all [lrepeat 1024 0] 0] {
    lappend blocked [expr {$x + cos(2.0 * $pi * 60.5 * $n / 1024)}]
}
expect dft_window_leakage {::dft::sndr $blocked 5 2 16} {abs($result - 80.0) < 0.5}

# dft: the DC level of a bitstream leaks only below the band
set shifted {}
foreach x [tones 1024 {5 0.5 9 0.005}] {
    lappend shifted [expr {$x + 0.7}]
}
expect dft_dc_offset {::dft::sndr $shifted 5 2 16} {abs($result - 40.0) < 0.01}

# dft: band edges of a 4096-point record at 256 kHz
expect dft_band {::dft::band 4096 256000 23 1000} {$result eq {2 16}}
expect dft_band_fine {::dft::band 32768 256000 23 1000} {$result eq {3 128}}

# dft: bad records fail
expect_error dft_garbled {::dft::sndr [lreplace [tones 64 {5 1.0 9 0.1}] 3 3 nan?] 5 2 16} {*not a number*}
expect_error dft_short {::dft::sndr {1 0 1} 1 0 1} {*too short*}
expect_error dft_tone_outside {::dft::sndr [tones 64 {5 1.0}] 2 2 10} {*must lie inside*}

# dft: an ideal modulator at -6 dBFS clears 80 dB in a 4096-point record
set sine {}
for {set n 0} {$n < 4160} {incr n} {
    lappend sine [expr {0.75 * sin(2.0 * $pi * 5 * ($n - 64) / 4096.0)}]
}
set ideal_bits [lrange [lindex [ideal_modulator $sine] 0] 64 end]
expect dft_ideal_modulator {::dft::sndr [::bitstream::bipolar $ideal_bits] 5 2 16} {$result > 80.0}

# bitstream: density and levels
expect density_three_quarters {::bitstream::density {1 1 0 1}} {$result == 0.75}
expect_error density_not_bit {::bitstream::density {1 2 0}} {*not a bit*}
expect_error density_empty {::bitstream::density {}} {*no bits*}
expect decisions_levels {::bitstream::decisions {1.19 0.01 1.0} 1.2} {$result eq {1 0 1}}
expect_error decisions_undecided {::bitstream::decisions {1.19 0.6} 1.2} {*neither 0 nor 1*}

# bitstream: charge balance recovers a small DC input exactly, with its sign
foreach u {0.0123 -0.0071} {
    lassign [ideal_modulator [lrepeat 96 $u]] bits x1
    expect incremental_$u {::bitstream::incremental_input [lrange $bits 32 end] [lindex $x1 32] [lindex $x1 96] [expr {1.0 / 3.0}] 1.5} \
        "abs(\$result - $u) < 1e-9"
}

# bitstream: the raw count alone is off by up to a state step over the record
lassign [ideal_modulator [lrepeat 96 0.0123]] bits x1
expect incremental_needs_x1 {expr {1.5 * (2.0 * [::bitstream::density [lrange $bits 32 end]] - 1.0)}} {abs($result - 0.0123) > 1e-4}

# bitstream: known sample picking and bad tables
set table_file [file join $root tests cases wrdata_small.txt]
expect read_table {llength [::bitstream::read_table $table_file 4]} {$result == 8}
expect at_times {::bitstream::at_times [::bitstream::read_table $table_file 4] 0 1 {0.0 2e-6 3e-6} 1e-9} {[lindex $result 0] == 0.0 && [lindex $result 1] == 1.2 && [lindex $result 2] == 0.0}
expect_error at_times_missing {::bitstream::at_times [::bitstream::read_table $table_file 4] 0 1 {1.3e-6} 1e-9} {*no sample*}
expect_error read_missing {::bitstream::read_table [file join $root tests cases absent.txt] 4} {*no data file*}
expect_error read_garbled {::bitstream::read_table [file join $root tests cases wrdata_garbled.txt] 4} {*not a number*}
expect_error read_short_row {::bitstream::read_table [file join $root tests cases wrdata_short_row.txt] 4} {*fields*}
expect_error read_empty {::bitstream::read_table [file join $root tests cases wrdata_empty.txt] 4} {*no data*}

foreach miss $misses {
    puts "known miss: $miss"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
