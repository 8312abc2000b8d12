trim: offset over all 64 trim codes, referred to the modulator input

.include cells/ota1.spice
.include cells/trimdac.spice
.include cells/trimref.spice
.include cells/bias.spice
.include cells/int1sc.spice

.csparam supply={vdd}

vdd vdda 0 {vdd}
vref vr 0 0.75
rref vr vrefn 10
vcms vcs 0 1.5

xbias ib1 ib2 ibt vcasc vdda 0 bias
xref vrefn ibt iref vdda 0 trimref
* ota2 bias diode, also the tail mirror of the common-mode servo
xl2 ib2 ib2 vdda vdda sg13_hv_pmos w=2u l=4u

* ota1 in an inverting gain of one, so (outp - outn)/2 is its input-referred offset
* 20 mohm each keeps the resistive load from eating the loop gain
xota inp inn outp outn cmfb mirp mirn ib1 vcmb vdda 0 ota1
xr1p vcs inp 0 rppd w=0.5u l=1000u b=37
xr1n vcs inn 0 rppd w=0.5u l=1000u b=37
xr2p outn inp 0 rppd w=0.5u l=1000u b=37
xr2n outp inn 0 rppd w=0.5u l=1000u b=37

* common-mode servo in place of the integrator's switched-capacitor loop
* The input mid-point sits at (vcs + output common mode)/2, so holding it at vcs
* holds the outputs at 1.5 V. Left open, the output common mode has a second
* solution near ground.
xcmt cmtail ib2 vdda vdda sg13_hv_pmos w=2u l=4u
xcma cmd inp cmtail vdda sg13_hv_pmos w=2u l=2u
xcmb cmd inn cmtail vdda sg13_hv_pmos w=2u l=2u
xcmr cmfb vcs cmtail vdda sg13_hv_pmos w=4u l=2u
xcmd cmd cmd 0 0 sg13_hv_nmos w=2u l=2u
xcmo cmfb cmd 0 0 sg13_hv_nmos w=2u l=2u
xccm cmfb 0 cap_cmim w=36u l=36u

xdac t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b iref mirp mirn vdda 0 trimdac

* code lines at the up-shifter output levels, 1 kohm each
* One dc sweep for each group of eight codes, with the msbs set in gray order
* from group to group. The index walks the lsbs in gray order, closing the new
* switch before the old one opens at each odd index, and runs backwards in odd
* groups, so a group starts on the code where the last one ended. The lsb lines
* move in quarter steps, which newton follows from point to point. The up-shifter
* latches are left out, because in dc their outputs sit at the rails.
vindex index 0 0
vgroup group 0 0
bback back 0 v = pwl(v(group), 0,0, 1,1, 2,0, 3,1, 4,0, 5,1, 6,0, 7,1)
bwalk walk 0 v = v(back) > 0.5 ? 14 - v(index) : v(index)
bt0 s0 0 v = {vdd} * pwl(v(walk), -1,0, 0,0, 1,0, 2,1, 3,1, 4,1, 5,0, 6,0, 7,0, 8,0, 9,0, 10,1, 11,1, 12,1, 13,0, 14,0, 15,0)
bt0b s0b 0 v = {vdd} * pwl(v(walk), -1,1, 0,1, 1,0, 2,0, 3,0, 4,0, 5,0, 6,1, 7,1, 8,1, 9,0, 10,0, 11,0, 12,0, 13,0, 14,1, 15,1)
bt1 s1 0 v = {vdd} * pwl(v(walk), -1,0, 0,0, 1,0, 2,0, 3,0, 4,1, 5,1, 6,1, 7,1, 8,1, 9,1, 10,1, 11,0, 12,0, 13,0, 14,0, 15,0)
bt1b s1b 0 v = {vdd} * pwl(v(walk), -1,1, 0,1, 1,1, 2,1, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,0, 12,1, 13,1, 14,1, 15,1)
bt2 s2 0 v = {vdd} * pwl(v(walk), -1,0, 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,1, 9,1, 10,1, 11,1, 12,1, 13,1, 14,1, 15,1)
bt2b s2b 0 v = {vdd} * pwl(v(walk), -1,1, 0,1, 1,1, 2,1, 3,1, 4,1, 5,1, 6,1, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,0)
bt3 s3 0 v = {vdd} * pwl(v(group), 0,0, 1,1, 2,1, 3,0, 4,0, 5,1, 6,1, 7,0)
bt3b s3b 0 v = {vdd} - v(s3)
bt4 s4 0 v = {vdd} * pwl(v(group), 0,0, 1,0, 2,1, 3,1, 4,1, 5,1, 6,0, 7,0)
bt4b s4b 0 v = {vdd} - v(s4)
bt5 s5 0 v = {vdd} * pwl(v(group), 0,0, 1,0, 2,0, 3,0, 4,1, 5,1, 6,1, 7,1)
bt5b s5b 0 v = {vdd} - v(s5)
rt0 s0 t0 1k
rt0b s0b t0b 1k
rt1 s1 t1 1k
rt1b s1b t1b 1k
rt2 s2 t2 1k
rt2b s2b t2b 1k
rt3 s3 t3 1k
rt3b s3b t3b 1k
rt4 s4 t4 1k
rt4b s4b t4b 1k
rt5 s5 t5 1k
rt5b s5b t5b 1k

* first integrator's switches and capacitors, held in one phase
* An offset at the amplifier input moves the whole top-plate node of Cs1 between
* the phases, wiring and switch junctions included, against Cs1 alone for the
* input, so the figures are referred to the modulator input by the ratio of the
* two capacitances measured here on the same corner and sample.
vphase phase 0 1
bp1 cp1 0 v = {vdd} * (1 - v(phase))
bp1b cp1b 0 v = {vdd} * v(phase)
bp2 cp2 0 v = {vdd} * v(phase)
bp2b cp2b 0 v = {vdd} * (1 - v(phase))
vcgp cgp 0 1.5
vcgn cgn 0 1.5
vcrp crefp 0 2.25
vcrn crefn 0 0.75
vcout cout 0 1.5
vccm ccm 0 0.8
xsc vcs vcs crefp crefn vcs cp1 cp1b cp1 cp1b cp2 cp2b cp2 cp2b vdda 0 0 vdda
+ cgp cgn cout cout ccm ccm vdda 0 int1sc

* starting guess, without which most operating points need gmin stepping
.nodeset v(xbias.pg)={vdd-0.7} v(xbias.ng)=1.1 v(xbias.rs)={vdd-0.08} v(vcasc)=1.7
+ v(xbias.vm)=0.67 v(xbias.su)=0 v(ib1)={vdd-1} v(ib2)={vdd-1} v(ibt)={vdd-0.9}
+ v(iref)={vdd-0.93} v(xref.out)=1.53 v(xref.s)=0.75 v(xref.tail)=1.98
+ v(xdac.nd)=0.78 v(mirp)=0.69 v(mirn)=0.69 v(vcmb)=0.79 v(cmfb)=0.79
+ v(outp)=1.5 v(outn)=1.5 v(inp)=1.5 v(inn)=1.5

* the default tolerance leaves errors of a few uv in the 0.43 mv steps
* rshunt gives the inner nodes of the dac's series switches a path while both
* switches are off, 1 pa against the 11 na unit current
.option reltol=1e-5 rshunt=1e12

.control
set num_threads=1

* no transient fallback for any operating point
* Newton alone often fails on a group's first point and on an msb change, since
* the kit's psp model has no voltage limiting, so gmin and source stepping stay
* on. Both end on a dc solution, which a transient that has not settled need not
* be, so a point that would need the transient fallback stops its sweep and the
* point count below fails the bench.
optran 1 1 1 0 0 0

* top-plate capacitance, drawn from each virtual ground in p2 (phase 1) and p1
* (phase 0), and Cs1 as the charge that the reference moves in p2
let freq = 10e3
alter vcgn acmag = 1
ac lin 1 $&freq $&freq
set gn_p2 = $curplot
alter vphase dc = 0
ac lin 1 $&freq $&freq
set gn_p1 = $curplot
alter vcgn acmag = 0
alter vcgp acmag = 1
ac lin 1 $&freq $&freq
set gp_p1 = $curplot
alter vphase dc = 1
ac lin 1 $&freq $&freq
set gp_p2 = $curplot
alter vcgp acmag = 0
alter vcrp acmag = 1
ac lin 1 $&freq $&freq
set refp = $curplot
alter vcrp acmag = 0
alter vcrn acmag = 1
ac lin 1 $&freq $&freq
set refn = $curplot
alter vcrn acmag = 0

setplot const
let scale = 1 / (2 * pi * freq)
let ctop_p = scale * (abs(imag({$gn_p2}.i(vcgn))) - abs(imag({$gn_p1}.i(vcgn))))
let ctop_n = scale * (abs(imag({$gp_p2}.i(vcgp))) - abs(imag({$gp_p1}.i(vcgp))))
let cs_p = scale * abs(imag({$refp}.i(vcgn)))
let cs_n = scale * abs(imag({$refn}.i(vcgp)))
let input_factor = (ctop_p / cs_p + ctop_n / cs_n) / 2
let cs_ff = (cs_p + cs_n) * 0.5e15
let ctop_ff = (ctop_p + ctop_n) * 0.5e15
echo cs1_ff = $&cs_ff
echo top_plate_ff = $&ctop_ff
echo input_factor = $&input_factor

save v(outp) v(outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(index)
set sweeps = ( )
let group = 0
while group < 8
  alter vgroup dc = $&group
  dc vindex -1 14 0.25
  set sweeps = ( $sweeps $curplot )
  let group = group + 1
end

* every code must have solved, with each code line at a rail
setplot const
let good = 1
if (input_factor lt 1) | (input_factor gt 1.3)
  echo trim: top-plate ratio $&input_factor out of its range
  let good = 0
end
let sorted = vector(64)
let seen = vector(64) * 0
foreach sweep $sweeps
  let points = length({$sweep}.v(index))
  if points < 61
    echo trim: sweep $sweep stopped after $&points of 61 points
    let good = 0
  end
  let k = 0
  while k < points
    let position = {$sweep}.v(index)[k]
    let near = floor(position + 0.5)
    if (abs(position - near) lt 0.01) & (near gt -0.5) & (near - 2 * floor(near / 2) lt 0.5)
      let code = 0
      let weight = 1
      let bit = 0
      while bit < 6
        set line = "t$&bit"
        let level = {$sweep}.v($line)[k] / supply
        if (level gt 0.01) & (level lt 0.99)
          echo trim: line $line at $&level of the supply in $sweep
          let good = 0
        end
        let code = code + weight * (level gt 0.5)
        let weight = weight * 2
        let bit = bit + 1
      end
      let sorted[code] = ({$sweep}.v(outp)[k] - {$sweep}.v(outn)[k]) / 2
      let common = ({$sweep}.v(outp)[k] + {$sweep}.v(outn)[k]) / 2
      if abs(common - 1.5) gt 0.1
        echo trim: output common mode at $&common v in $sweep
        let good = 0
      end
      let seen[code] = seen[code] + 1
    end
    let k = k + 1
  end
end
if (mean(seen) ne 1) | (vecmin(seen) ne 1)
  echo trim: not every code was read exactly once
  let good = 0
end

* offset in mv at the modulator input, positive where the ones density rises
let amplifier = sorted * 1e3
let offset = amplifier * input_factor
let wild = vecmax(abs(offset))
if wild > 100
  echo trim: offset of $&wild mv, the amplifier left its linear range
  let good = 0
end

if good > 0
  let k = 0
  while k < 63
    let step = offset[k + 1] - offset[k]
    echo step_$&k = $&step
    let k = k + 1
  end
  let steps = offset[1,63] - offset[0,62]
  let down = offset[32] - offset[0]
  let up = offset[63] - offset[32]
  let range = down
  if up < down
    let range = up
  end
  let largest = vecmax(abs(steps))
  let smallest = vecmin(steps)
  let span = offset[48] - offset[16]
  let amplifier_span = amplifier[48] - amplifier[16]
  echo amplifier_span_16_48_mv = $&amplifier_span
  echo span_16_48_mv = $&span
  echo range_down_mv = $&down
  echo range_up_mv = $&up
  echo step_min_mv = $&smallest
  echo range_mv = $&range
  echo step_mv = $&largest
else
  echo trim: no figures
end
.endc
.end
