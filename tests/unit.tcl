set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib dft.tcl]
source [file join $root lib bitstream.tcl]
source [file join $root lib verdict.tcl]
source [file join $root lib loop.tcl]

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
expect dft_band {::dft::band 4096 256000 23 1000} {$result eq {1 16}}
expect dft_band_sine {::dft::band 2048 256000 0 1000} {$result eq {1 8}}
expect dft_band_fine {::dft::band 32768 256000 23 1000} {$result eq {3 128}}

# dft: the sine's record, tone at bin 2, harmonics at bins 4 and 6 inside bins 1 to 8
expect dft_hd3_bin6 {::dft::sndr [tones 2048 {2 0.75 6 0.00075}] 2 1 8} {abs($result - 60.0) < 0.01}
# HD2's lower sidelobe falls on bin 3 beside the tone, so a sixth of it counts as signal
expect dft_hd2_bin4 {::dft::sndr [tones 2048 {2 0.75 4 0.0075}] 2 1 8} {abs($result - 40.79) < 0.1}
expect dft_hd_above_band {::dft::sndr [tones 2048 {2 0.75 10 0.75 6 0.00075}] 2 1 8} {abs($result - 60.0) < 0.01}

# dft: the mean is removed, so a DC level does not leak into bin 1 beside the tone
set lifted {}
foreach x [tones 2048 {2 0.75 6 0.0075}] {
    lappend lifted [expr {$x + 0.4}]
}
expect dft_mean_removed {::dft::sndr $lifted 2 1 8} {abs($result - 40.0) < 0.01}

# dft: bad records fail
expect_error dft_garbled {::dft::sndr [lreplace [tones 64 {5 1.0 9 0.1}] 3 3 nan?] 5 2 16} {*not a number*}
expect_error dft_short {::dft::sndr {1 0 1} 1 0 1} {*too short*}
expect_error dft_tone_outside {::dft::sndr [tones 64 {5 1.0}] 2 2 10} {*must lie inside*}

# dft: an ideal modulator at -6 dBFS clears 80 dB in a 4096-point record
set sine {}
for {set n 0} {$n < 4160} {incr n} {
    lappend sine [expr {0.75 * sin(2.0 * $pi * 5 * ($n - 64) / 4096.0)}]
}
set ideal_bits [lrange [lindex [::loop::ideal $sine] 0] 64 end]
expect dft_ideal_modulator {::dft::sndr [::bitstream::bipolar $ideal_bits] 5 2 16} {$result > 80.0}

# dft: the same loop on the sine's record, 32 + 2048 cycles with the tone at bin 2
set sine {}
for {set n 0} {$n < 2080} {incr n} {
    lappend sine [expr {0.75 * sin(2.0 * $pi * 2 * ($n - 32) / 2048.0)}]
}
set ideal_bits [lrange [lindex [::loop::ideal $sine] 0] 32 end]
expect dft_ideal_sine_record {::dft::sndr [::bitstream::bipolar $ideal_bits] 2 1 8} {$result > 80.0}

# bitstream: density and levels
expect density_three_quarters {::bitstream::density {1 1 0 1}} {$result == 0.75}
expect_error density_not_bit {::bitstream::density {1 2 0}} {*not a bit*}
expect_error density_empty {::bitstream::density {}} {*no bits*}
expect decisions_levels {::bitstream::decisions {1.19 0.01 1.0} 1.2} {$result eq {1 0 1}}
expect_error decisions_undecided {::bitstream::decisions {1.19 0.6} 1.2} {*neither 0 nor 1*}

# bitstream: charge balance recovers a small DC input exactly, with its sign
foreach u {0.0123 -0.0071} {
    lassign [::loop::ideal [lrepeat 96 $u]] bits x1
    expect incremental_$u {::bitstream::incremental_input [lrange $bits 32 end] [lindex $x1 32] [lindex $x1 96] [expr {1.0 / 3.0}] 1.5} \
        "abs(\$result - $u) < 1e-9"
}

# bitstream: the raw count alone is off by up to a state step over the record
lassign [::loop::ideal [lrepeat 96 0.0123]] bits x1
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

# bitstream: decisions against the adder's sign, beyond the threshold only
expect decision_errors {::bitstream::decision_errors {0.2 -0.3 0.1 -0.16 0.151} {1 1 0 0 0} 0.15} {$result == 2}
expect decision_errors_none {::bitstream::decision_errors {0.2 -0.3 0.1 -0.16} {1 0 0 0} 0.15} {$result == 0}
expect decision_errors_inverted {::bitstream::decision_errors {0.2 -0.3 0.16 -0.16} {0 1 0 1} 0.15} {$result == 4}
expect_error decision_errors_lengths {::bitstream::decision_errors {0.2 -0.3} {1} 0.15} {*adder samples*}
expect bit_errors {::bitstream::bit_errors {1 0 1 1} {1 1 1 0}} {$result == 2}
expect_error bit_errors_lengths {::bitstream::bit_errors {1 0 1} {1 0}} {*bits*}

# bitstream: the largest change and peak, the worst first and last
expect largest_change_first {::bitstream::largest_change {0.0 0.1 0.2} {-0.03 0.11 0.2}} {abs($result - 0.03) < 1e-12}
expect largest_change_last {::bitstream::largest_change {0.0 0.1 0.2} {0.0 0.11 0.23}} {abs($result - 0.03) < 1e-12}
expect peak_first {::bitstream::peak {-0.9 0.5 0.3}} {$result == 0.9}
expect peak_last {::bitstream::peak {0.3 0.5 -0.9}} {$result == 0.9}
expect_error peak_empty {::bitstream::peak {}} {*no values*}
expect_error largest_change_empty {::bitstream::largest_change {} {}} {*samples*}

# bitstream: the worse of two runs, figure by figure, in both orders
expect worse_figures_ab {::bitstream::worse_figures {decision_errors 0 x1_hold_mv 3.5} {decision_errors 2 x1_hold_mv 1.0}} {$result eq {decision_errors 2 x1_hold_mv 3.5}}
expect worse_figures_ba {::bitstream::worse_figures {decision_errors 2 x1_hold_mv 1.0} {decision_errors 0 x1_hold_mv 3.5}} {$result eq {decision_errors 2 x1_hold_mv 3.5}}
expect_error worse_figures_names {::bitstream::worse_figures {decision_errors 0} {bs_errors 1}} {*set against*}

# bitstream: per-cycle samples of a synthetic record
#
# Period 16 us on a 1 us grid. In cycle n the adder reads 0.01 (n + 1) with the sign of
# (-1)^n at 7 us, dp carries the same sign at 15 us only, bs carries the decision of
# cycle n at 6 us of cycle n + 1, and x1 is 0.1 n, moved by 1 mV in p1 of cycle 2.
proc synthetic_rows {cycles} {
    set rows {}
    for {set k 0} {$k < 16 * $cycles} {incr k} {
        set t [expr {$k * 1e-6}]
        set n [expr {$k / 16}]
        set phase [expr {$k % 16}]
        set sign [expr {$n % 2 == 0 ? 1 : -1}]
        set dp [expr {$phase == 15 ? ($sign > 0 ? 3.3 : 0.0) : 1.0}]
        set previous [expr {$n % 2 == 1 ? 1.2 : 0.0}]
        set bs [expr {$phase == 6 ? $previous : 0.6}]
        set y [expr {$phase == 7 ? 0.01 * ($n + 1) * $sign : 0.0}]
        set x1 [expr {0.1 * $n + ($n == 2 && $phase == 7 ? 0.001 : 0.0)}]
        set x2 [expr {-0.2 * $n}]
        lappend rows [list $t $bs $t $dp $t [expr {1.5 + $y / 2}] $t [expr {1.5 - $y / 2}] \
            $t [expr {1.5 + $x1 / 2}] $t [expr {1.5 - $x1 / 2}] $t [expr {1.5 + $x2 / 2}] $t [expr {1.5 - $x2 / 2}]]
    }
    return $rows
}
set synthetic_facts [dict create period 16e-6 offset 6e-6 strobe 7e-6 p2_end 15e-6 vdda 3.3 vddd 1.2]
set synthetic [::bitstream::cycles [synthetic_rows 6] $synthetic_facts 1 4]
expect cycles_decisions {dict get $synthetic decisions} {$result eq {0 1 0 1}}
expect cycles_bits {dict get $synthetic bits} {$result eq {0 1 0 1}}
expect cycles_adder {dict get $synthetic adder} {abs([lindex $result 0] + 0.02) < 1e-9 && abs([lindex $result 3] - 0.05) < 1e-9}
expect cycles_x1_ends {dict get $synthetic x1_ends} {abs([lindex $result 0] - 0.1) < 1e-9 && abs([lindex $result 1] - 0.5) < 1e-9}
expect cycles_x2_peak {::bitstream::peak [dict get $synthetic x2]} {abs($result - 0.8) < 1e-9}
expect cycles_hold {::bitstream::largest_change [dict get $synthetic x1_p2_end] [dict get $synthetic x1_next_strobe]} {abs($result - 0.101) < 1e-9}
expect_error cycles_past_end {::bitstream::cycles [synthetic_rows 6] $synthetic_facts 1 5} {*no sample*}

# verdict: each row read as signoff sim printed it
set verdict_log [file join $root tests cases verdicts_power.txt]
expect verdict_met {dict get [::verdict::rows $verdict_log {total_power}] total_power} {$result eq "met"}
expect verdict_missed {dict get [::verdict::rows $verdict_log {power_bs_errors}] power_bs_errors} {$result eq "missed"}
expect verdict_not_measured {dict get [::verdict::rows $verdict_log {model_agreement}] model_agreement} {$result eq "not measured"}
expect verdict_absent {dict get [::verdict::rows $verdict_log {power_x1_hold}] power_x1_hold} {$result eq "absent"}
expect verdict_all_met {::verdict::all_met [::verdict::rows $verdict_log {total_power power_decision_errors}]} {$result == 1}
expect verdict_one_missed_first {::verdict::all_met [::verdict::rows $verdict_log {power_bs_errors total_power}]} {$result == 0}
expect verdict_one_missed_last {::verdict::all_met [::verdict::rows $verdict_log {total_power power_bs_errors}]} {$result == 0}
expect verdict_absent_fails {::verdict::all_met [::verdict::rows $verdict_log {total_power power_x1_hold}]} {$result == 0}
expect_error verdict_no_log {::verdict::rows [file join $root tests cases absent.txt] {total_power}} {*no log*}
expect_error verdict_twice {::verdict::rows [file join $root tests cases verdicts_twice.txt] {total_power}} {*printed twice*}
expect_error verdict_nothing {::verdict::all_met {}} {*no rows*}

# model parameters: capacitors per net pair, either plate order, continued lines
source [file join $root lib model.tcl]
set model_cells [read [set channel [open [file join $root tests cases model_cells.spice]]]][close $channel]
expect model_caps_pair {::model::capacitors $model_cells int1sc topp botp} {[llength $result] == 2 && abs([lindex $result 1 0] - 11.49e-6) < 1e-12}
expect model_caps_other_pair {::model::capacitors $model_cells int1sc outp gn} {[llength $result] == 1}
expect model_caps_continued {::model::capacitors $model_cells adder outp bu1} {abs([lindex $result 0 1] - 5.77e-6) < 1e-12}
expect_error model_caps_absent {::model::capacitors $model_cells int1sc gn vss} {*no cap_cmim*}
expect_error model_caps_no_cell {::model::capacitors $model_cells int2sc topp botp} {*0 times*}
expect_error model_caps_garbled {::model::capacitors $model_cells broken topp botp} {*not a spice number*}
expect model_spice_number {list [::model::spice_number 2.5meg] [::model::spice_number 50f] [::model::spice_number 1e9]} {$result eq {2500000.0 5e-14 1000000000.0}}

# model parameters: figures from a log, each exactly once
proc model_log {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}
expect model_log_values {::model::log_values [model_log model_log.txt] {ota1_gain_p2 ota1_beta_p2}} {[dict get $result ota1_gain_p2] == 3371.96 && [dict get $result ota1_beta_p2] == 0.7097}
expect_error model_log_missing {::model::log_values [model_log model_log.txt] {ota1_gain_p2 ota1_slew_rise}} {*ota1_slew_rise was not printed*}
expect_error model_log_twice {::model::log_values [model_log model_log_twice.txt] {ota1_gain_p2}} {*printed twice*}
expect_error model_log_garbled {::model::log_values [model_log model_log_garbled.txt] {ota1_gain_p2}} {*not a positive number*}
expect model_log_errors {llength [::model::spice_errors [model_log model_log_failed.txt]]} {$result == 2}
expect model_log_clean {llength [::model::spice_errors [model_log model_log.txt]]} {$result == 0}

# model parameters: thermal and flicker from two densities, 30 nV and 7 uV at 1 hz
set thermal 30e-9
set flicker 7e-6
proc model_noise_density {f} {expr {sqrt($::thermal ** 2 + $::flicker ** 2 / $f)}}
expect model_noise_fit {::model::noise_fit 100.0 [model_noise_density 100.0] 1e5 [model_noise_density 1e5]} {abs([lindex $result 0] / 30e-9 - 1) < 1e-9 && abs([lindex $result 1] / 7e-6 - 1) < 1e-9}
expect_error model_noise_rising {::model::noise_fit 100.0 1e-8 1e5 2e-8} {*fit no thermal*}
expect_error model_noise_order {::model::noise_fit 1e5 1e-8 100.0 2e-8} {*not ordered*}
expect model_parasitics {::model::parasitics 3.0 1.0 [expr {3.0 / 3.128}] [expr {3.0 / 4.224}]} {abs([lindex $result 0] - 0.096) < 1e-9 && abs([lindex $result 1] - 0.128) < 1e-9}
expect_error model_parasitics_negative {::model::parasitics 3.0 1.0 0.96 0.8} {*negative parasitic*}
expect model_slew_rise_slower {::model::slew 2.0e6 3.0e6} {$result == 2.0e6}
expect model_slew_fall_slower {::model::slew 3.0e6 2.0e6} {$result == 2.0e6}
expect_error model_slew_missing {::model::slew 3.0e6 0.0} {*both be positive*}
expect model_overrides {::model::overrides {A1 3371.96 SEED 3}} {$result eq "#(.A1(3.371960e+03),.SEED(3))"}
expect_error model_overrides_garbled {::model::overrides {A1 fast}} {*not a number*}

# model parameters: bitstream records
expect model_bits {::model::read_bits [file join $root tests cases model_bits.txt] 8} {$result eq {-1.0 1.0 1.0 -1.0 1.0 -1.0 -1.0 1.0}}
expect_error model_bits_short {::model::read_bits [file join $root tests cases model_bits.txt] 9} {*8 bits, not 9*}
expect_error model_bits_garbled {::model::read_bits [file join $root tests cases model_bits_garbled.txt] 8} {*other than 0 and 1*}
expect_error model_bits_absent {::model::read_bits [file join $root tests cases absent.txt] 8} {*no bitstream*}

# model: noiseless ones density at a dc input of each sign, and the offset of a trim code
set model_build [file join $root build unit]
file mkdir $model_build
set model_program [file join $model_build model_dc.vvp]
exec iverilog -g2012 {-DOKEMOD_PARAMS=#(.NOISE(0),.OFFSET_MV(1.5))} -o $model_program [file join $root model dc_tb.sv] [file join $root model okemod_model.sv]
proc model_density {arguments} {
    set output [exec vvp -n $::model_program {*}$arguments +settle=64]
    if {![regexp {ones (\d+) of (\d+)} $output -> ones count]} {
        error "model: no count in '$output'"
    }
    return [expr {double($ones) / $count}]
}
# input-referred offset in mV from a density at cal = 1
proc model_offset {arguments} {
    expr {1500.0 * (2.0 * [model_density [list +cal=1 +vin=0.4 +count=8192 {*}$arguments]] - 1.0)}
}
expect model_dc_positive {model_density {+vin=0.3 +cal=0 +trim=32 +count=4096}} {abs($result - 0.6) < 0.001}
expect model_dc_negative {model_density {+vin=-0.3 +cal=0 +trim=32 +count=4096}} {abs($result - 0.4) < 0.001}
expect model_trim_default_high {model_offset {+trim=63}} {abs($result - (1.5 + 31 * 0.43)) < 0.4}
expect model_trim_default_low {model_offset {+trim=0}} {abs($result - (1.5 - 32 * 0.43)) < 0.4}
expect model_trim_table {model_offset [list +trim=41 +trim_table=[file join $root tests cases model_trim_table.txt]]} {abs($result - 8.18) < 0.4}
expect_error model_trim_garbled {model_offset [list +trim=41 +trim_table=[file join $root tests cases model_trim_table_garbled.txt]]} {*not 'code offset_mV'*}
expect_error model_trim_repeated {model_offset [list +trim=41 +trim_table=[file join $root tests cases model_trim_table_repeated.txt]]} {*code 18 twice*}
expect_error model_trim_absent {model_offset [list +trim=41 +trim_table=[file join $root tests cases absent.txt]]} {*no trim table*}

# icarus figures: one integer line, else an error
source [file join $root lib icarus.tcl]
expect icarus_figure {::icarus::figure "case a\nfailures = 12\ndone" failures} {$result == 12}
expect_error icarus_figure_missing {::icarus::figure "case a\ndone" failures} {*found 0*}
expect_error icarus_figure_twice {::icarus::figure "failures = 3\nfailures = 0" failures} {*found 2*}
expect_error icarus_figure_garbled {::icarus::figure "failures = three" failures} {*found 0*}
expect_error icarus_figure_negative {::icarus::figure "failures = -1" failures} {*found 0*}

foreach miss $misses {
    puts "known miss: $miss"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
