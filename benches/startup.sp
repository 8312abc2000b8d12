startup: bias and trimref from zero state after a supply ramp

.include cells/bias.spice
.include cells/trimref.spice

.option method=gear reltol=1e-4

vdd vdda 0 pwl(0 0 10u {vdd})
vref vr 0 0.75
rref vr vrefn 10

xbias ib1 ib2 ibt vcasc vdda 0 bias
xref vrefn it iout vdda 0 trimref

* ota and trimdac input diodes behind zero-volt ammeters
va1 ib1 l1 0
va2 ib2 l2 0
va3 iout l3 0
va4 ibt it 0
xl1 l1 l1 vdda vdda sg13_hv_pmos w=2u l=4u
xl2 l2 l2 vdda vdda sg13_hv_pmos w=2u l=4u
xl3 l3 l3 vdda vdda sg13_hv_pmos w=32u l=60u ng=64

.control
set num_threads=1
tran 20n 100u uic
let i1 = -i(va1)
let i2 = -i(va2)
let i3 = -i(va3)
let i4 = -i(va4)
meas tran f1 find i1 at=100u > /dev/null
meas tran f2 find i2 at=100u > /dev/null
meas tran f3 find i3 at=100u > /dev/null
meas tran f4 find i4 at=100u > /dev/null
let e1 = abs(i1 / f1 - 1)
let e2 = abs(i2 / f2 - 1)
let e3 = abs(i3 / f3 - 1)
let e4 = abs(i4 / f4 - 1)
meas tran t1 when e1=0.05 cross=last > /dev/null
meas tran t2 when e2=0.05 cross=last > /dev/null
meas tran t3 when e3=0.05 cross=last > /dev/null
meas tran t4 when e4=0.05 cross=last > /dev/null
let settle = vecmax(t1) * 1e6
if t2 * 1e6 > settle
  let settle = t2 * 1e6
end
if t3 * 1e6 > settle
  let settle = t3 * 1e6
end
if t4 * 1e6 > settle
  let settle = t4 * 1e6
end
echo settle_us = $&settle
.endc
.end
