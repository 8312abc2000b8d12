trimdac_dc: trim dac static transfer at all codes

.include cells/trimdac.spice
.include cells/trimref.spice
.include cells/bias.spice

.csparam supply={vdd}

vdd vdda 0 {vdd}
vref vr 0 0.75
rref vr vrefn 10

xbias ib1 ib2 ibt vcasc vdda 0 bias
xl1 ib1 ib1 vdda vdda sg13_hv_pmos w=10u l=2u
xl2 ib2 ib2 vdda vdda sg13_hv_pmos w=10u l=2u
xref vrefn ibt iref vdda 0 trimref

* mirror diode nodes of ota1 held at an nmos diode voltage
vmp mirp 0 0.65
vmn mirn 0 0.65
xdac t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b iref mirp mirn vdda 0 trimdac

* code lines as in the trim bench: msbs set per group of eight codes, lsbs
* walked in gray order with the new switch closed before the old one opens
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

.option reltol=1e-5

.control
set num_threads=1
save i(vmp) i(vmn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(index)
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
  dc vindex 0 14 1
  set sweeps = ( $sweeps $curplot )
  let group = group + 1
end

setplot const
let good = 1
let ip = vector(64)
let in = vector(64)
let seen = vector(64) * 0
foreach sweep $sweeps
  let points = length({$sweep}.v(index))
  if points < 15
    echo trimdac_dc: sweep $sweep stopped after $&points of 15 points
    let good = 0
  end
  let k = 0
  while k < points
    let code = 0
    let weight = 1
    let bit = 0
    while bit < 6
      set line = "t$&bit"
      let level = {$sweep}.v($line)[k] / supply
      let code = code + weight * (level gt 0.5)
      let weight = weight * 2
      let bit = bit + 1
    end
    let ip[code] = {$sweep}.i(vmp)[k]
    let in[code] = {$sweep}.i(vmn)[k]
    let seen[code] = 1
    let k = k + 2
  end
end
if mean(seen) < 1
  echo trimdac_dc: not every code was reached
  let good = 0
end

* differential current into the mirror nodes, positive where the ones density rises
if good > 0
  let diff = (in - ip) / 2
  let cm = ip + in
  let lsb = (diff[63] - diff[0]) / 63
  let dnl = (diff[1,63] - diff[0,62]) / lsb - 1
  let worst = vecmax(abs(dnl))
  let carry = 0
  let k = 7
  while k < 63
    if abs(dnl[k]) > carry
      let carry = abs(dnl[k])
    end
    let k = k + 8
  end
  let cmmax = vecmax(abs(cm)) * 1e9
  let lsbna = lsb * 1e9
  echo lsb_na = $&lsbna
  echo dnl_lsb = $&worst
  echo msb_dnl_lsb = $&carry
  echo cm_na = $&cmmax
else
  echo trimdac_dc: no figures
end
.endc
.end
