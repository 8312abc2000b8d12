trimdac static transfer at all codes

.include cells/trimdac.spice
.include cells/trimref.spice
.include cells/bias.spice

vdd vdda 0 {vdd}
vref vr 0 0.75
rref vr vrefn 10

xbias ib1 ib2 ibt vcasc vdda 0 bias
xl1 ib1 ib1 vdda vdda sg13_hv_pmos w=10u l=2u
xl2 ib2 ib2 vdda vdda sg13_hv_pmos w=10u l=2u
xref vrefn ibt iref vdda 0 trimref

* mirror diode nodes of ota1 held at an nmos diode voltage
vmp mp 0 0.65
vmn mn 0 0.65
xdac c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b iref mp mn vdda 0 trimdac

* code drive, 1 kohm per line
vc0 s0 0 0
vc1 s1 0 0
vc2 s2 0 0
vc3 s3 0 0
vc4 s4 0 0
vc5 s5 0 0
vc0b s0b 0 {vdd}
vc1b s1b 0 {vdd}
vc2b s2b 0 {vdd}
vc3b s3b 0 {vdd}
vc4b s4b 0 {vdd}
vc5b s5b 0 {vdd}
r0 s0 c0 1k
r1 s1 c1 1k
r2 s2 c2 1k
r3 s3 c3 1k
r4 s4 c4 1k
r5 s5 c5 1k
r0b s0b c0b 1k
r1b s1b c1b 1k
r2b s2b c2b 1k
r3b s3b c3b 1k
r4b s4b c4b 1k
r5b s5b c5b 1k

.control
set num_threads=1
op
let vhigh = v(vdda)
set supply = "$&vhigh"
destroy
setplot const
let vhigh = $supply
let ip = vector(64)
let in = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let on = b * vhigh
    let off = (1 - b) * vhigh
    set bitname = "$&bit"
    alter vc{$bitname} dc = $&on
    alter vc{$bitname}b dc = $&off
    let bit = bit + 1
  end
  op
  let ip[code] = i(vmp)
  let in[code] = i(vmn)
  destroy
  let code = code + 1
end

* currents into the diode nodes, positive into mirp and mirn
let diff = (ip - in) / 2
let cm = ip + in
let lsb = (diff[63] - diff[0]) / 63
let step = vector(63)
let k = 0
while k < 63
  let step[k] = (diff[k + 1] - diff[k]) / lsb - 1
  let this = step[k]
  echo step $&k dnl $&this
  let k = k + 1
end
let dnl = vecmax(abs(step))
let carry = 0
let k = 7
while k < 63
  if abs(step[k]) > carry
    let carry = abs(step[k])
  end
  let k = k + 8
end
let cmmax = vecmax(abs(cm)) * 1e9
let lsbna = lsb * 1e9
echo lsb_na = $&lsbna
echo dnl_lsb = $&dnl
echo msb_dnl_lsb = $&carry
echo cm_na = $&cmmax
.endc
.end
