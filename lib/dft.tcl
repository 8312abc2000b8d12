package provide okemod::dft 1.0

namespace eval ::dft {}

# hann window, periodic form, so a coherent tone stays in three bins
proc ::dft::hann {count} {
    set pi [expr {acos(-1.0)}]
    set window {}
    for {set n 0} {$n < $count} {incr n} {
        lappend window [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $count)}]
    }
    return $window
}

# power |X(k)|^2 of the windowed record at each bin in first..last
#
# The record's mean is removed before the window, so a bitstream's DC stays out of bin 1.
proc ::dft::bin_powers {samples first last} {
    set count [llength $samples]
    if {$count < 16} {
        error "dft: record of $count samples is too short"
    }
    if {$first < 0 || $last < $first || $last >= $count / 2} {
        error "dft: bins $first..$last lie outside 0..[expr {$count / 2 - 1}]"
    }
    set sum 0.0
    foreach x $samples {
        if {![string is double -strict $x] || $x != $x || abs($x) > 1e300} {
            error "dft: sample '$x' is not a number"
        }
        set sum [expr {$sum + $x}]
    }
    set mean [expr {$sum / $count}]
    set pi [expr {acos(-1.0)}]
    set windowed {}
    foreach x $samples w [::dft::hann $count] {
        lappend windowed [expr {($x - $mean) * $w}]
    }
    set powers {}
    for {set k $first} {$k <= $last} {incr k} {
        set step [expr {2.0 * $pi * $k / $count}]
        set re 0.0
        set im 0.0
        set n 0
        foreach x $windowed {
            set re [expr {$re + $x * cos($step * $n)}]
            set im [expr {$im - $x * sin($step * $n)}]
            incr n
        }
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return $powers
}

# sndr in dB over band bins first..last, tone at bin tone
#
# The tone takes its bin and both neighbours (the Hann main lobe of a coherent
# tone). Every other band bin counts as noise or distortion.
proc ::dft::sndr {samples tone first last} {
    if {[llength $samples] < 16} {
        error "dft: record of [llength $samples] samples is too short"
    }
    if {$tone - 1 < $first || $tone + 1 > $last} {
        error "dft: tone bin $tone and its neighbours must lie inside $first..$last"
    }
    set powers [::dft::bin_powers $samples $first $last]
    set signal 0.0
    set noise 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set power [lindex $powers [expr {$k - $first}]]
        if {abs($k - $tone) <= 1} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    if {$signal <= 0.0} {
        error "dft: no power at the tone bin $tone"
    }
    if {$noise <= 0.0} {
        error "dft: no noise power in the band, so the SNDR is undefined"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# first and last band bins of an N-point record
#
# Bin 0 holds only the removed mean, so the band starts at bin 1 at the earliest.
proc ::dft::band {count sample_hz low_hz high_hz} {
    set width [expr {double($sample_hz) / $count}]
    set first [expr {max(1, int(ceil($low_hz / $width)))}]
    set last [expr {int(floor($high_hz / $width + 1e-9))}]
    return [list $first $last]
}
