ota1_psrr: ota1 input-referred rejection of vdda at 1 khz and 100 khz, trim codes 0, 32 and 63

.include cells/ota1.spice
.include cells/int1sc.spice
.include cells/int2sc.spice
.include cells/adder.spice
.include cells/bias.spice
.include cells/trimref.spice
.include cells/trimdac.spice

* supply with the ripple source, references without
vdd vdda 0 {vdd} ac 0
vrp rp 0 2.25
rrp rp vrefp 10
vrn rn 0 0.75
rrn rn vrefn 10
vcms cs 0 1.5
rcms cs vcm 10

* input at common mode through the source resistance
vin vi 0 1.5
rinp vi vinp 1k
rinn vi vinn 1k

* bias, trim reference and trim dac
xbias ib1 ib2 ibt vcasc vdda 0 bias
xload2 ib2 ib2 vdda vdda sg13_hv_pmos w=2u l=4u
xref vrefn ibt iref vdda 0 trimref
xdac t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b iref mirp mirn vdda 0 trimdac

* integrator 1 in p2, where it integrates (p1 reads within 0.5 db). phases,
* decision and cal come from vdda drivers, so their high level carries the ripple
xsc vinp vinn vrefp vrefn vcm 0 vdda 0 vdda vdda 0 vdda 0 vdda 0 0 vdda
+ gp gn x1p x1n cmnet vcmb vdda 0 int1sc
xota inp inn x1p x1n cmnet mirp mirn ib1 vcmb vdda 0 ota1

* next stage on x1, as in ota1_ac
xsc2 x1p x1n vcm 0 vdda 0 vdda vdda 0 vdda 0 vcm vcm vcm vcm vcm vcm vdda 0 int2sc
xadd vcm vcm x1p x1n vcm vcm vcm 0 vdda vdda 0 yp yn vdda 0 adder
ryp yp vcm 1e9
ryn yn vcm 1e9

* differential test input at the amplifier inputs
vjp inp gp dc 0 ac 0
vjn inn gn dc 0 ac 0 180

* dc point only: 1 gohm across ci1, and at cmfb the averaged steady state of the sc cmfb
rdcp x1p gn 1e9
rdcn x1n gp 1e9
bcmdc cmset 0 v = v(vcmb) + (v(x1p) + v(x1n)) / 2 - v(vcm)
rcmdc cmset cmnet 1e9

* trim code from vdda-powered up-shifters, each bit through 10 kohm to vdda or to
* ground and the other resistor opened to 1 tohm per case
rt0h t0 vdda 1e12
rt1h t1 vdda 1e12
rt2h t2 vdda 1e12
rt3h t3 vdda 1e12
rt4h t4 vdda 1e12
rt5h t5 vdda 1e12
rt0l t0 0 1e12
rt1l t1 0 1e12
rt2l t2 0 1e12
rt3l t3 0 1e12
rt4l t4 0 1e12
rt5l t5 0 1e12
rt0bh t0b vdda 1e12
rt1bh t1b vdda 1e12
rt2bh t2b vdda 1e12
rt3bh t3b vdda 1e12
rt4bh t4b vdda 1e12
rt5bh t5b vdda 1e12
rt0bl t0b 0 1e12
rt1bl t1b 0 1e12
rt2bl t2b 0 1e12
rt3bl t3b 0 1e12
rt4bl t4b 0 1e12
rt5bl t5b 0 1e12

* switch nodes held only by off devices can stall the operating point, and
* 1 tohm on every node settles them
.option rshunt=1e12

.control
set num_threads=1
save x1p x1n

let psrr1k = 1e3
let psrr100k = 1e3
let missing = 0

* scalars live in the const plot so that they outlast each ac plot. old plots are
* destroyed before each ac, so a failed analysis leaves nothing stale to read
let bit = 0
let on = 0
let off = 0
let supply1k = 0
let supply100k = 0
let input1k = 0
let input100k = 0
let case1k = 0
let case100k = 0

foreach code 0 32 63
  foreach k 0 1 2 3 4 5
    let bit = floor($code / 2^$k) - 2 * floor($code / 2^($k + 1))
    let on = 1e4 + (1 - bit) * 1e12
    let off = 1e4 + bit * 1e12
    alter rt{$k}h resistance = $&on
    alter rt{$k}l resistance = $&off
    alter rt{$k}bh resistance = $&off
    alter rt{$k}bl resistance = $&on
  end

  let supply1k = 0
  let supply100k = 0
  let input1k = 0
  let input100k = 0

  * output from the supply
  alter vdd acmag = 1
  alter vjp acmag = 0
  alter vjn acmag = 0
  destroy all
  ac dec 1 1k 100k
  let supply1k = mag(x1p[0] - x1n[0])
  let supply100k = mag(x1p[2] - x1n[2])

  * output from the differential input
  alter vdd acmag = 0
  alter vjp acmag = 0.5
  alter vjn acmag = 0.5
  destroy all
  ac dec 1 1k 100k
  let input1k = mag(x1p[0] - x1n[0])
  let input100k = mag(x1p[2] - x1n[2])

  * the closed loop passes the input at about 1/beta (1.4), so far less means a lost
  * bias point, and a zero left from above means an analysis that did not run
  if input1k < 0.5
    let missing = missing + 1
  end
  if input100k < 0.5
    let missing = missing + 1
  end
  if supply1k = 0
    let missing = missing + 1
  end
  if supply100k = 0
    let missing = missing + 1
  end

  let case1k = db(input1k / supply1k)
  let case100k = db(input100k / supply100k)
  echo code $code: rejection $&case1k dB at 1 kHz and $&case100k dB at 100 kHz
  if case1k < psrr1k
    let psrr1k = case1k
  end
  if case100k < psrr100k
    let psrr100k = case100k
  end
end

if missing = 0
  echo psrr_1k_db = $&psrr1k
  echo psrr_100k_db = $&psrr100k
else
  echo $&missing points missing so no figures
end
.endc
.end
