trim: ota1 offset change over all 64 trim codes

.include cells/ota1.spice
.include cells/upshift.spice
.include cells/trimdac.spice
.include cells/trimref.spice
.include cells/bias.spice

* the up-shifter latches leave the operating point singular at some codes
* without a tiny shunt on every node
.option rshunt=1e12

vdd vdda 0 {vdd}
vdig vddd 0 {vddd}
vref vr 0 0.75
rref vr vrefn 10
vcms vcs 0 1.5

xbias ib1 ib2 ibt vcasc vdda 0 bias
xref vrefn ibt iref vdda 0 trimref
* ota2 bias diode
xl2 ib2 ib2 vdda vdda sg13_hv_pmos w=2u l=4u

* ota1 in an inverting gain of one, so the output moves by twice the input offset
* 20 mohm each keeps the resistive load from eating the loop gain
xota inp inn outp outn vcmb mirp mirn ib1 vcmb vdda 0 ota1
xr1p vcs inp 0 rppd w=0.5u l=1000u b=37
xr1n vcs inn 0 rppd w=0.5u l=1000u b=37
xr2p outn inp 0 rppd w=0.5u l=1000u b=37
xr2n outp inn 0 rppd w=0.5u l=1000u b=37
cl1 outp 0 1p
cl2 outn 0 1p

xdac c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b iref mirp mirn vdda 0 trimdac

* code through the up-shifters, 1 kohm per line
vc0 s0 0 0
vc1 s1 0 0
vc2 s2 0 0
vc3 s3 0 0
vc4 s4 0 0
vc5 s5 0 0
r0 s0 d0 1k
r1 s1 d1 1k
r2 s2 d2 1k
r3 s3 d3 1k
r4 s4 d4 1k
r5 s5 d5 1k
xu0 d0 c0 c0b vcasc vdda vddd 0 upshift
xu1 d1 c1 c1b vcasc vdda vddd 0 upshift
xu2 d2 c2 c2b vcasc vdda vddd 0 upshift
xu3 d3 c3 c3b vcasc vdda vddd 0 upshift
xu4 d4 c4 c4b vcasc vdda vddd 0 upshift
xu5 d5 c5 c5b vcasc vdda vddd 0 upshift

.control
set num_threads=1
op
let vhigh = v(vddd)
set supply = "$&vhigh"
destroy
setplot const
let vhigh = $supply
let offset = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = (rest - 2 * floor(rest / 2)) * vhigh
    let rest = floor(rest / 2)
    set bitname = "$&bit"
    alter vc{$bitname} dc = $&level
    let bit = bit + 1
  end
  op
  let offset[code] = (v(outp) - v(outn)) / 2
  destroy
  let code = code + 1
end

* steps in mv, code k to k + 1
let offset = offset * 1e3
let step = vector(63)
let k = 0
while k < 63
  let step[k] = offset[k + 1] - offset[k]
  let this = step[k]
  echo step $&k $&this mv
  let k = k + 1
end
* a failed operating point lands far from zero, so it must show as a miss
let wild = vecmax(abs(offset))
if wild > 100
  echo operating point failed at some code, largest offset $&wild mv
end
let down = abs(offset[32] - offset[0])
let up = abs(offset[63] - offset[32])
let range = down
if up < down
  let range = up
end
let largest = vecmax(abs(step))
let smallest = vecmin(abs(step))
echo range from code 32, down $&down mv, up $&up mv, smallest step $&smallest mv
if wild > 100
  let range = 0
  let largest = 1000
end
echo range_mv = $&range
echo step_mv = $&largest
.endc
.end
