shifter crossing: strong pmos latch against weak pull-down, and power-up with vddd at zero

.param vhigh={min(vdd+0.6, 3.6)}
.param period=1u

* supplies, toggling set
vdda vdda 0 {min(vdd+0.6, 3.6)}
vddd vddd 0 {vddd}

* vcasc stand-in, rppd divider at half of vdda
xrtop vdda vcasc vss rppd w=0.5u l=750u
xrbot vcasc vss vss rppd w=0.5u l=750u
vss vss 0 0

* vddd-level clock through 50 ohm, 2 ns edges
vin insrc 0 pulse(0 {vddd} 0.5u 2n 2n {period/2-2n} {period})
rin insrc in 50
xup in out outb vcasc vdda vddd vss upshift

* next stage of the clock path
xloadn outl out vss vss sg13_hv_nmos w=1u l=0.45u
xloadp outl out vdda vdda sg13_hv_pmos w=2u l=0.45u

* trim code line from the same input, loaded by the seven switch gates of t5
xtrim in tout toutb vcasc vdda vddd vss trimshift
xtloadp vdda tout vdda vdda sg13_hv_pmos w=4.2u l=0.5u ng=7
xtloadn vdda toutb vdda vdda sg13_hv_pmos w=4.2u l=0.5u ng=7

* vdda-level decision through 50 ohm
vdp dpsrc 0 pulse(0 {vhigh} 0.5u 2n 2n {period/2-2n} {period})
vdn dnsrc 0 pulse({vhigh} 0 0.5u 2n 2n {period/2-2n} {period})
rdp dpsrc dp 50
rdn dnsrc dn 50
xdown dp dn bs vddd vss downshift
xbsn bsl bs vss vss sg13_lv_nmos w=0.5u l=0.13u
xbsp bsl bs vddd vddd sg13_lv_pmos w=1u l=0.13u

* power-up set, vddd held at zero, then raised and toggled once
vddapu vddapu 0 pwl(0 0 5u {min(vdd+0.6, 3.6)})
vdddpu vdddpu 0 pwl(0 0 7u 0 8u {vddd})
vinpu inpusrc 0 pwl(0 0 9u 0 9.002u {vddd} 10u {vddd} 10.002u 0)
rinpu inpusrc inpu 50
xrtoppu vddapu vcascpu vss rppd w=0.5u l=750u
xrbotpu vcascpu vss vss rppd w=0.5u l=750u
xuppu inpu outpu outbpu vcascpu vddapu vdddpu vss upshift
xtrimpu inpu toutpu toutbpu vcascpu vddapu vdddpu vss trimshift

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdda) v(vddd) v(in) v(out) v(outb) v(dp) v(dn) v(bs) v(vcasc) v(xup.na) v(xup.nb) v(xdown.na) v(xdown.nb) v(xuppu.na) v(xuppu.nb) v(outpu) v(outbpu) v(vddapu)
+ v(tout) v(toutb) v(xtrim.na) v(xtrim.nb) v(xtrimpu.na) v(xtrimpu.nb) v(toutpu)
tran 0.5n 11u
let vh = v(vdda)[0]
let vl = v(vddd)[0]
let hh = vh/2
let hl = vl/2

* delays, edges after the first period
meas tran tur trig v(in) val=hl td=1.2u rise=1 targ v(out) val=hh td=1.2u rise=1 > /dev/null
meas tran tuf trig v(in) val=hl td=1.2u fall=1 targ v(out) val=hh td=1.2u fall=1 > /dev/null
meas tran tdr trig v(dp) val=hh td=1.2u rise=1 targ v(bs) val=hl td=1.2u rise=1 > /dev/null
meas tran tdf trig v(dp) val=hh td=1.2u fall=1 targ v(bs) val=hl td=1.2u fall=1 > /dev/null
let upshift_delay_ns = 1e9*max(tur, tuf)
let upshift_dcd_ns = 1e9*abs(tur - tuf)
let downshift_delay_ns = 1e9*max(tdr, tdf)

* lv terminal voltages, toggling and power-up
let lvmax = vecmax(v(xup.na))
let lvmax = max(lvmax, vecmax(v(xup.nb)))
let lvmax = max(lvmax, vecmax(v(xuppu.na)))
let lvmax = max(lvmax, vecmax(v(xuppu.nb)))
let lvmax = max(lvmax, vecmax(v(xtrim.na)))
let lvmax = max(lvmax, vecmax(v(xtrim.nb)))
let lvmax = max(lvmax, vecmax(v(xtrimpu.na)))
let lvmax = max(lvmax, vecmax(v(xtrimpu.nb)))
let lvmax = max(lvmax, vecmax(v(xdown.na)))
let lvmax = max(lvmax, vecmax(v(xdown.nb)))
let lvmax = max(lvmax, vl)
let lv_max_v = lvmax

* levels at the end of each half period
meas tran ohi find v(out) at=2.95u > /dev/null
meas tran olo find v(out) at=2.45u > /dev/null
meas tran obhi find v(outb) at=2.45u > /dev/null
meas tran oblo find v(outb) at=2.95u > /dev/null
meas tran bhi find v(bs) at=2.95u > /dev/null
meas tran blo find v(bs) at=2.45u > /dev/null
meas tran lvpu find v(xuppu.na) at=6.9u > /dev/null
meas tran puhi find v(outpu) at=9.9u > /dev/null
meas tran pulo find v(outpu) at=10.9u > /dev/null
meas tran thi find v(tout) at=2.95u > /dev/null
meas tran tlo find v(tout) at=2.45u > /dev/null
meas tran tbhi find v(toutb) at=2.45u > /dev/null
meas tran tblo find v(toutb) at=2.95u > /dev/null
meas tran tpuhi find v(toutpu) at=9.9u > /dev/null
meas tran tpulo find v(toutpu) at=10.9u > /dev/null
let ok = (ohi gt 0.9*vh) * (olo lt 0.1*vh) * (obhi gt 0.9*vh) * (oblo lt 0.1*vh)
let ok = ok * (bhi gt 0.9*vl) * (blo lt 0.1*vl)
let ok = ok * (puhi gt 0.9*vh) * (pulo lt 0.1*vh)
let ok = ok * (thi gt 0.9*vh) * (tlo lt 0.1*vh) * (tbhi gt 0.9*vh) * (tblo lt 0.1*vh)
let ok = ok * (tpuhi gt 0.9*vh) * (tpulo lt 0.1*vh)
let levels_ok = ok

echo "upshift_delay_ns = $&upshift_delay_ns"
echo "upshift_dcd_ns = $&upshift_dcd_ns"
echo "downshift_delay_ns = $&downshift_delay_ns"
echo "lv_max_v = $&lv_max_v"
echo "levels_ok = $&levels_ok"
.endc
.end
