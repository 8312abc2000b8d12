trimref_ac: phase margin of the trim reference servo

.include cells/bias.spice
.include cells/trimref.spice
.include cells/trimdac.spice

vdd vdda 0 {vdd}
vref vr 0 0.75 ac 1
rref vr vrefn 10

xbias ib1 ib2 ibt vcasc vdda 0 bias
xl1 ib1 ib1 vdda vdda sg13_hv_pmos w=2u l=4u
xl2 ib2 ib2 vdda vdda sg13_hv_pmos w=2u l=4u
xref vrefn ibt iref vdda 0 trimref

* trimdac at code 32 into held mirror nodes
vmp mp 0 0.65
vmn mn 0 0.65
vhi hs 0 {vdd}
rhi hs hi 1k
xdac lo lo lo lo lo hi hi hi hi hi hi lo iref mp mn vdda 0 trimdac
rlo lo 0 1k

* rshunt gives the inner nodes of the dac's series switches a path while both
* switches are off, 1 pa against the 11 na unit current
.option rshunt=1e12

* the servo loop closes inside trimref, so it is not broken here. the loop gain is
* taken from the closed-loop response h = v(s)/v(vrefn) as t = h/(1 - h), which is
* exact for a unity-feedback servo and keeps the dc point
.control
set num_threads=1

* no transient fallback for the operating point, which may not have settled
optran 1 1 1 0 0 0
ac dec 50 10 1g
let h = v(xref.s) / v(vrefn)
let loop = h / (1 - h)
let magnitude = db(loop)
let phase = cph(loop) * 180 / pi

* a failed measure keeps the value set here, which is never printed
let crossover = -1
let phasecross = -1000
meas ac crossover when magnitude=0 fall=1 > /dev/null
meas ac phasecross find phase when magnitude=0 fall=1 > /dev/null
if (crossover gt 0) & (phasecross gt -360)
  let pm = 180 + phasecross
  let fc = crossover / 1e3
  echo servo crossover $&fc khz
  echo pm_deg = $&pm
else
  echo trimref_ac: the loop gain never crossed 0 db, no figure
end
.endc
.end
