# one whole-modulator run on the stand-in kit, judged by the verdicts signoff sim prints
# usage: tclsh scripts/modulator.tcl KIT OUT CORES BENCH CORNER ?VIN?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib verdict.tcl]

if {[llength $argv] < 5 || [llength $argv] > 6} {
    puts stderr "usage: modulator.tcl KIT OUT CORES BENCH CORNER ?VIN?"
    exit 2
}
lassign $argv kit out cores bench corner vin

# model_agreement waits for the model, so dc leaves it out
set judged {
    dc {dc_transfer dc_decision_errors dc_bs_errors dc_x1_hold dc_x1_peak dc_x2_peak}
    offset {offset_sigma offset_decision_errors offset_bs_errors offset_x1_hold}
    power {total_power power_decision_errors power_bs_errors power_x1_hold}
    trim_sign {trim_sign trim_sign_decision_errors trim_sign_bs_errors trim_sign_x1_hold}
}
if {![dict exists $judged $bench]} {
    puts stderr "no rows listed for bench $bench"
    exit 2
}

set command [list signoff sim signoff/okemod.toml $bench --corner $corner -j $cores --out $out]
if {$vin ne ""} {
    lappend command --at vin=$vin
}
file mkdir [file dirname $out]
set log $out.log
set start [clock seconds]

# signoff sim exits 1 while a row outside the judged set stays unmeasured
cd $root
set env(PDK_ROOT) $kit
catch {exec {*}$command >& $log}
set seconds [expr {[clock seconds] - $start}]

set verdicts [::verdict::rows $log [dict get $judged $bench]]
set label "$bench $corner[expr {$vin eq "" ? "" : " vin=$vin"}]"
dict for {name state} $verdicts {
    puts "$label: $name $state"
}
if {![::verdict::all_met $verdicts]} {
    puts "$label: FAILED after $seconds s, see $log"
    exit 1
}
puts "$label: met in $seconds s"
