# model parameters from block simulations at the corner of $SIGNOFF_HEADER
# sourced by benches that run the model, or run alone to print them
set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root lib model.tcl]

namespace eval ::model {
    variable fixtures
}

# ota1 with bias, trim reference and trim dac at code 32, in the networks of both phases
set ::model::fixtures(ota1) {
vdd vdda 0 {vdd}
vhi hi 0 {vdd}
vrp rp 0 2.25
rrp rp vrefp 10
vrn rn 0 0.75
rrn rn vrefn 10
vcms cs 0 1.5
rcms cs vcm 10
vin vi 0 1.5
rinp vi vinp 1k
rinn vi vinn 1k

xbias ib1 ib2 ibt vcasc vdda 0 bias
xload2 ib2 ib2 vdda vdda sg13_hv_pmos w=2u l=4u
xref vrefn ibt iref vdda 0 trimref
xdac t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b iref mirp mirn vdda 0 trimdac

xsc vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb hi 0 0 hi gp gn x1p x1n cmnet vcmb vdda 0 int1sc
xota inp inn x1p x1n cmin mirp mirn ib1 vcmb vdda 0 ota1
xsc2 x1p x1n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vcm vcm vcm vcm vcm vcm vdda 0 int2sc
xadd vcm vcm x1p x1n vcm vcm vcm p1 p1b p2 p2b yp yn vdda 0 adder
ryp yp vcm 1e9 noisy=0
ryn yn vcm 1e9 noisy=0

vjp inp gp dc 0 ac 1 pulse(0 0.5 1u 2n 2n 2.5u 10u)
vjn inn gn dc 0 ac 0 pulse(0 -0.5 1u 2n 2n 2.5u 10u)
vjc cmin cmnet dc 0 ac 0
rdcp x1p gn 1e9 noisy=0
rdcn x1n gp 1e9 noisy=0
bcmdc cmset 0 v = v(vcmb) + (v(x1p) + v(x1n)) / 2 - v(vcm)
rcmdc cmset cmnet 1e9 noisy=0

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vt0b t0b 0 {vdd}
vt1b t1b 0 {vdd}
vt2b t2b 0 {vdd}
vt3b t3b 0 {vdd}
vt4b t4b 0 {vdd}
vt5b t5b 0 0
}

# ota2 with its bias, x1 held at common mode
set ::model::fixtures(ota2) {
vdd vdda 0 {vdd}
vhi hi 0 {vdd}
vcms cs 0 1.5
rcms cs vcm 10
vx1 xs 0 1.5
rx1p xs x1p 1k
rx1n xs x1n 1k

xbias ib1 ib2 ibt vcasc vdda 0 bias
xload1 ib1 ib1 vdda vdda sg13_hv_pmos w=2u l=4u
xloadt ibt ibt vdda vdda sg13_hv_pmos w=2u l=8u

xsc x1p x1n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb gp gn x2p x2n cmnet vcmb vdda 0 int2sc
xota inp inn x2p x2n cmin ib2 vcmb vdda 0 ota2
xadd vcm vcm x1p x1n x2p x2n vcm p1 p1b p2 p2b yp yn vdda 0 adder
ryp yp vcm 1e9 noisy=0
ryn yn vcm 1e9 noisy=0

vjp inp gp dc 0 ac 1 pulse(0 0.5 1u 2n 2n 2.5u 10u)
vjn inn gn dc 0 ac 0 pulse(0 -0.5 1u 2n 2n 2.5u 10u)
vjc cmin cmnet dc 0 ac 0
rdcp x2p gn 1e9 noisy=0
rdcn x2n gp 1e9 noisy=0
bcmdc cmset 0 v = v(vcmb) + (v(x2p) + v(x2n)) / 2 - v(vcm)
rcmdc cmset cmnet 1e9 noisy=0
}

# noise in p1, where no switch joins the summing node, then gain, bandwidth and
# feedback factor in both networks, then a 0.5 V input step in p2 for the slew
#
# .noise runs first and with nothing saved, because a save list empties its plot.
set ::model::analyses {
.option rshunt=1e12
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2e p2e 0 0
vp2eb p2eb 0 {vdd}

.control
set num_threads=1
noise v(OUTP, OUTN) vjp dec 10 1 10meg
setplot noise1
let f = real(frequency)
let low = inoise_spectrum[10]
let middle = inoise_spectrum[20]
let upper = inoise_spectrum[30]
let high = inoise_spectrum[50]
if abs(f[10] - 10) < 0.01
  if abs(f[50] - 1e5) < 1
    echo param PREFIX_noise_10_hz $&low
    echo param PREFIX_noise_100_hz $&middle
    echo param PREFIX_noise_1_khz $&upper
    echo param PREFIX_noise_100_khz $&high
  end
end
setplot const
let vhigh = @vhi[dc]

save OUTP OUTN gp gn inp inn
foreach phase 1 2
  if $phase = 2
    alter vp1 dc = 0
    alter vp1e dc = 0
    alter vp2b dc = 0
    alter vp2eb dc = 0
    alter vp1b dc = $&vhigh
    alter vp1eb dc = $&vhigh
    alter vp2 dc = $&vhigh
    alter vp2e dc = $&vhigh
  end
  destroy all
  ac dec 20 1 1g
  let f = real(frequency)
  let a = mag((OUTP - OUTN) / (inp - inn))
  let t = mag((gp - gn) / (inp - inn))
  let n = length(f)
  let k = 1
  let ugf = 0
  while k < n
    if a[k - 1] >= 1
      if a[k] < 1
        if ugf = 0
          let w = log(a[k - 1]) / (log(a[k - 1]) - log(a[k]))
          let ugf = exp(log(f[k - 1]) + w * (log(f[k]) - log(f[k - 1])))
        end
      end
    end
    let k = k + 1
  end
  if abs(f[80] - 1e4) < 1
    let beta = t[80] / a[80]
    echo param PREFIX_beta_p$phase $&beta
  end
  let gain = a[0]
  echo param PREFIX_gain_p$phase $&gain
  echo param PREFIX_ugf_p$phase $&ugf
end

tran 2n 6u
let out = v(OUTP) - v(OUTN)
let slope = deriv(out)
meas tran rise max slope from=1.02u to=3.5u
meas tran fall min slope from=3.52u to=6u
let fall = -fall
echo param PREFIX_slew_rise $&rise
echo param PREFIX_slew_fall $&fall
.endc
.end
}

# unit capacitance of each cap_cmim size at the corner, from a 1 MHz ac current
proc ::model::capacitance_deck {header netlist sizes} {
    set lines [list "cap_cmim sizes for the model" ".include \"$header\"" ".include \"$netlist\""]
    set k 0
    foreach size $sizes {
        lassign $size w l
        lappend lines "vc$k nc$k 0 dc 0 ac 1" "xc$k nc$k 0 cap_cmim w=$w l=$l"
        incr k
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 1meg 1meg"
    for {set k 0} {$k < [llength $sizes]} {incr k} {
        lappend lines "let c = mag(i(vc$k)) / (2 * pi * 1e6)" "echo param size$k \$&c"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# run one deck in folder, return its log, fail on any ngspice error
proc ::model::run_deck {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[catch {exec nice -n 10 ngspice -b $deck >& $log} message]} {
        error "model: ngspice on $deck failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set errors [::model::spice_errors $text]
    if {[llength $errors] > 0} {
        error "model: $deck: [lindex $errors 0], see $log"
    }
    return $text
}

proc ::model::amplifier_deck {header netlist amplifier out_p out_n} {
    variable fixtures
    variable analyses
    set body [string map [list OUTP $out_p OUTN $out_n PREFIX $amplifier] $analyses]
    return "$amplifier in its integrator networks for the model\n.include \"$header\"\n.include \"$netlist\"\n$fixtures($amplifier)\n$body"
}

# every model parameter that a block simulation gives, as a dict of okemod_model parameters
proc ::model::extract {folder header netlist temp} {
    file mkdir $folder
    set channel [open $netlist r]
    set cells [read $channel]
    close $channel

    # capacitors per side from the netlist, their values from the corner's cap_cmim
    set groups {
        CS1 {int1sc topp botp} CS1N {int1sc topn botn} CI1 {int1sc gn outp} CI1N {int1sc gp outn}
        CS2 {int2sc topp botp} CI2 {int2sc gn outp}
        CF0 {adder outp bu1} CF1 {adder outp b11} CF2 {adder outp b21}
    }
    set sizes {}
    dict for {name where} $groups {
        set found [::model::capacitors $cells {*}$where]
        dict set members $name $found
        foreach size $found {
            if {[lsearch -exact $sizes $size] < 0} {
                lappend sizes $size
            }
        }
    }
    set names {}
    for {set k 0} {$k < [llength $sizes]} {incr k} {
        lappend names size$k
    }
    set units [::model::log_values [::model::run_deck $folder capacitors [::model::capacitance_deck $header $netlist $sizes]] $names]
    set capacitance [dict create]
    dict for {name found} $members {
        set sum 0.0
        foreach size $found {
            set sum [expr {$sum + [dict get $units size[lsearch -exact $sizes $size]]}]
        }
        dict set capacitance $name $sum
    }
    foreach {side other} {CS1 CS1N CI1 CI1N} {
        if {abs([dict get $capacitance $side] / [dict get $capacitance $other] - 1.0) > 1e-6} {
            error "model: $side differs between the two sides of int1sc"
        }
    }

    # amplifiers
    set figures {}
    foreach {amplifier out_p out_n} {ota1 x1p x1n ota2 x2p x2n} {
        set names {}
        foreach name {noise_10_hz noise_100_hz noise_1_khz noise_100_khz beta_p1 beta_p2 gain_p1 gain_p2 ugf_p1 ugf_p2 slew_rise slew_fall} {
            lappend names ${amplifier}_$name
        }
        set text [::model::run_deck $folder $amplifier [::model::amplifier_deck $header $netlist $amplifier $out_p $out_n]]
        set figures [dict merge $figures [::model::log_values $text $names]]
    }

    set parameters [dict create TEMP_C $temp]
    foreach {stage amplifier} {1 ota1 2 ota2} {
        set ci [dict get $capacitance CI$stage]
        set cs [dict get $capacitance CS$stage]
        lassign [::model::parasitics $ci $cs [dict get $figures ${amplifier}_beta_p1] [dict get $figures ${amplifier}_beta_p2]] cp cg

        # the fit point sits near the middle of the band on a log scale, where the
        # flicker slope of the pair departs least from 1/f over 23 Hz to 1 kHz
        lassign [::model::noise_fit 100.0 [dict get $figures ${amplifier}_noise_100_hz] 1e5 [dict get $figures ${amplifier}_noise_100_khz]] thermal flicker
        dict set parameters CS$stage $cs
        dict set parameters CI$stage $ci
        dict set parameters CP$stage $cp
        dict set parameters CG$stage $cg
        dict set parameters A$stage [dict get $figures ${amplifier}_gain_p2]
        dict set parameters GBW$stage [dict get $figures ${amplifier}_ugf_p2]
        dict set parameters SR$stage [::model::slew [dict get $figures ${amplifier}_slew_rise] [dict get $figures ${amplifier}_slew_fall]]
        dict set parameters EN$stage $thermal
        if {$stage == 1} {
            dict set parameters KF1 $flicker
        }
        dict set figures ${amplifier}_fit_10_hz [expr {sqrt($thermal ** 2 + $flicker ** 2 / 10.0)}]
        dict set figures ${amplifier}_fit_1_khz [expr {sqrt($thermal ** 2 + $flicker ** 2 / 1e3)}]
    }
    foreach name {CF0 CF1 CF2} {
        dict set parameters $name [dict get $capacitance $name]
    }
    return [list $parameters $figures]
}

# the printed lines, units named
proc ::model::report {parameters figures} {
    set lines {}
    foreach {amplifier stage} {ota1 1 ota2 2} {
        lappend lines [format "%s: dc gain %.1f dB, unity-gain frequency %.2f MHz, slew %.2f V/us (p2 network), feedback factor %.3f in p1 and %.3f in p2" \
            $amplifier [expr {20.0 * log10([dict get $parameters A$stage])}] [expr {[dict get $parameters GBW$stage] / 1e6}] \
            [expr {[dict get $parameters SR$stage] / 1e6}] [dict get $figures ${amplifier}_beta_p1] [dict get $figures ${amplifier}_beta_p2]]
        lappend lines [format "%s: input-referred noise, an estimate from .noise in the p1 network: %.1f nV/rtHz at 10 Hz (fit %.1f), %.1f at 100 Hz, %.1f at 1 kHz (fit %.1f), %.1f at 100 kHz; thermal %.1f nV/rtHz%s" \
            $amplifier [expr {[dict get $figures ${amplifier}_noise_10_hz] * 1e9}] [expr {[dict get $figures ${amplifier}_fit_10_hz] * 1e9}] \
            [expr {[dict get $figures ${amplifier}_noise_100_hz] * 1e9}] [expr {[dict get $figures ${amplifier}_noise_1_khz] * 1e9}] \
            [expr {[dict get $figures ${amplifier}_fit_1_khz] * 1e9}] [expr {[dict get $figures ${amplifier}_noise_100_khz] * 1e9}] \
            [expr {[dict get $parameters EN$stage] * 1e9}] \
            [expr {$stage == 1 ? [format ", flicker %.2f uV/rtHz at 1 Hz" [expr {[dict get $parameters KF1] * 1e6}]] : ""}]]
        lappend lines [format "integrator %d: cs %.1f fF, ci %.1f fF, top-plate parasitic %.1f fF, summing-node parasitic %.1f fF per side" \
            $stage [expr {[dict get $parameters CS$stage] * 1e15}] [expr {[dict get $parameters CI$stage] * 1e15}] \
            [expr {[dict get $parameters CP$stage] * 1e15}] [expr {[dict get $parameters CG$stage] * 1e15}]]
    }
    lappend lines [format "adder: cf0 %.1f fF, cf1 %.1f fF, cf2 %.1f fF per side" \
        {*}[lmap name {CF0 CF1 CF2} {expr {[dict get $parameters $name] * 1e15}}]]
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            puts stderr "model_params: $name is not set"
            exit 2
        }
    }
    if {[catch {::model::extract [file join $env(SIGNOFF_DIR) model] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_TEMP)} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result parameters figures
    foreach line [::model::report $parameters $figures] {
        puts $line
    }
    puts [::model::overrides $parameters]
}
