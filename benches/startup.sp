startup: bias and trimref from zero state after a supply ramp

.include cells/bias.spice
.include cells/trimref.spice
.include cells/trimdac.spice
.include cells/ota1.spice

.option method=gear reltol=1e-4

* supply and references ramp together from zero
vdd vdda 0 pwl(0 0 10u {vdd})
vref vr 0 pwl(0 0 10u 0.75)
rref vr vrefn 10
vcm vc 0 pwl(0 0 10u 1.5)
rcmp vc inp 1k
rcmn vc inn 1k

xbias ib1 ib2 ibt vcasc vdda 0 bias
xref vrefn it iout vdda 0 trimref

* each current reaches its load through a zero-volt ammeter
va1 ib1 l1 0
va2 ib2 l2 0
va3 iout iref 0
va4 ibt it 0

* ota1 with the trim dac at code 32, ota2 bias diode
xota inp inn outp outn vcmb mirp mirn l1 vcmb vdda 0 ota1
cl1 outp 0 1p
cl2 outn 0 1p
xl2 l2 l2 vdda vdda sg13_hv_pmos w=2u l=4u
rhi vdda hi 1k
rlo lo 0 1k
xdac lo lo lo lo lo hi hi hi hi hi hi lo iref mirp mirn vdda 0 trimdac

.control
set num_threads=1
save v(vdda) i(va1) i(va2) i(va3) i(va4)
tran 20n 100u uic
let i1 = -i(va1)
let i2 = -i(va2)
let i3 = -i(va3)
let i4 = -i(va4)
meas tran f1 find i1 at=100u > /dev/null
meas tran f2 find i2 at=100u > /dev/null
meas tran f3 find i3 at=100u > /dev/null
meas tran f4 find i4 at=100u > /dev/null

* a core stuck at zero current settles trivially, so each final current must
* be at least a third of its design value (1 uA, 1 uA, 0.7 uA, 0.25 uA)
let good = 1
if (f1 lt 0.33u) | (f2 lt 0.33u) | (f3 lt 0.23u) | (f4 lt 0.083u)
  echo startup: final currents $&f1 $&f2 $&f3 $&f4 A, the bias did not start
  let good = 0
end

let e1 = abs(i1 / f1 - 1)
let e2 = abs(i2 / f2 - 1)
let e3 = abs(i3 / f3 - 1)
let e4 = abs(i4 / f4 - 1)
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when e1=0.05 cross=last > /dev/null
meas tran t2 when e2=0.05 cross=last > /dev/null
meas tran t3 when e3=0.05 cross=last > /dev/null
meas tran t4 when e4=0.05 cross=last > /dev/null
if (t1 lt 0) | (t2 lt 0) | (t3 lt 0) | (t4 lt 0)
  echo startup: a current never came within 5% of its final value
  let good = 0
end

if good > 0
  let settle = t1
  if t2 > settle
    let settle = t2
  end
  if t3 > settle
    let settle = t3
  end
  if t4 > settle
    let settle = t4
  end
  let settle = settle * 1e6
  let final1 = f1 * 1e6
  let final3 = f3 * 1e6
  echo ib1 $&final1 ua, trim reference $&final3 ua
  echo settle_us = $&settle
else
  * a bias that has not settled by the end of the run reads as the run length, a lower bound
  echo startup: not settled within the 100 us run
  echo settle_us = 100
end
.endc
.end
