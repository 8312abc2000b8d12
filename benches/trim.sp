trim: input-referred offset of ota1 over all 64 trim codes

.include cells/ota1.spice
.include cells/trimdac.spice
.include cells/trimref.spice
.include cells/bias.spice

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
* solution near ground that the fallback of a failed operating point can find.
xcmt cmtail ib2 vdda vdda sg13_hv_pmos w=2u l=4u
xcma cmd inp cmtail vdda sg13_hv_pmos w=2u l=2u
xcmb cmd inn cmtail vdda sg13_hv_pmos w=2u l=2u
xcmr cmfb vcs cmtail vdda sg13_hv_pmos w=4u l=2u
xcmd cmd cmd 0 0 sg13_hv_nmos w=2u l=2u
xcmo cmfb cmd 0 0 sg13_hv_nmos w=2u l=2u
xccm cmfb 0 cap_cmim w=36u l=36u

xdac t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b iref mirp mirn vdda 0 trimdac

* code lines at the up-shifter output levels, 1 kohm each
* The three msbs are set once per group of eight codes. Within a group the dc
* index walks the lsbs in gray order, and at each odd index the new switch is
* closed before the old one opens, so every point starts from a near neighbour.
* Larger jumps, and any point with a switch node left floating, send newton
* into gmin stepping and its fallbacks. The up-shifter latches are left out for
* the same reason, and in dc their outputs sit at the rails anyway.
vindex index 0 0
bt0 s0 0 v = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,1, 3,1, 4,1, 5,0, 6,0, 7,0, 8,0, 9,0, 10,1, 11,1, 12,1, 13,0, 14,0, 15,0)
bt0b s0b 0 v = {vdd} * pwl(v(index), -1,1, 0,1, 1,0, 2,0, 3,0, 4,0, 5,0, 6,1, 7,1, 8,1, 9,0, 10,0, 11,0, 12,0, 13,0, 14,1, 15,1)
bt1 s1 0 v = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,0, 4,1, 5,1, 6,1, 7,1, 8,1, 9,1, 10,1, 11,0, 12,0, 13,0, 14,0, 15,0)
bt1b s1b 0 v = {vdd} * pwl(v(index), -1,1, 0,1, 1,1, 2,1, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,0, 12,1, 13,1, 14,1, 15,1)
bt2 s2 0 v = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,1, 9,1, 10,1, 11,1, 12,1, 13,1, 14,1, 15,1)
bt2b s2b 0 v = {vdd} * pwl(v(index), -1,1, 0,1, 1,1, 2,1, 3,1, 4,1, 5,1, 6,1, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,0)
vt3 s3 0 0
bt3b s3b 0 v = {vdd} - v(s3)
vt4 s4 0 0
bt4b s4b 0 v = {vdd} - v(s4)
vt5 s5 0 0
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

* starting guess, without which most operating points need gmin stepping
.nodeset v(xbias.pg)={vdd-0.7} v(xbias.ng)=1.1 v(xbias.rs)={vdd-0.08} v(vcasc)=1.7
+ v(xbias.vm)=0.67 v(xbias.su)=0 v(ib1)={vdd-1} v(ib2)={vdd-1} v(ibt)={vdd-0.9}
+ v(iref)={vdd-0.93} v(xref.out)=1.53 v(xref.s)=0.75 v(xref.tail)=1.98
+ v(xdac.nd)=0.78 v(mirp)=0.69 v(mirn)=0.69 v(vcmb)=0.79 v(cmfb)=0.79
+ v(outp)=1.5 v(outn)=1.5 v(inp)=1.5 v(inn)=1.5

* the default tolerance leaves errors of a few uv in the 0.43 mv steps
.option reltol=1e-5

.control
set num_threads=1
save v(outp) v(outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(index)
set sweeps = ( )
let group = 0
while group < 8
  let rest = group
  let bit = 3
  while bit < 6
    let level = (rest - 2 * floor(rest / 2)) * supply
    let rest = floor(rest / 2)
    set line = "vt$&bit"
    alter $line dc = $&level
    let bit = bit + 1
  end
  * A group's first operating point can fall back to a transient one that has not
  * settled, while the next point, solved from a neighbour, is right. So each
  * sweep starts one point early on the same code and that point is not read.
  dc vindex -1 14 1
  set sweeps = ( $sweeps $curplot )
  let group = group + 1
end

* every code must have solved, with each code line at a rail
setplot const
let good = 1
let sorted = vector(64)
let seen = vector(64) * 0
foreach sweep $sweeps
  let points = length({$sweep}.v(index))
  if points < 16
    echo trim: sweep $sweep stopped after $&points of 16 points
    let good = 0
  end
  let k = 1
  while k < points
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
    let seen[code] = 1
    let k = k + 2
  end
end
if mean(seen) < 1
  echo trim: not every code was reached
  let good = 0
end

* offset in mv at the modulator input, positive where the ones density rises
let offset = sorted * 1e3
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
