clockgen transient: non-overlap gap, early lead and supply current into switch-gate loads

.param period={1/256k}

* supplies, clockgen on its own source
vdda vdda 0 {vdd}
vddcg vddcg 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vcm vcm 0 1.5

* clk from an upshift, vcasc stand-in at half of vdda
xrtop vdda vcasc vss rppd w=0.5u l=750u
xrbot vcasc vss vss rppd w=0.5u l=750u
vclk clksrc 0 pulse(0 {vddd} 0.2u 2n 2n {period/2-2n} {period})
rclk clksrc clkin 50
xup clkin clk clkb vcasc vdda vddd vss upshift

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb cmpclk vddcg vss clockgen

* switch-gate loads, 20 transmission gates of 3 um per main phase and 5 per early phase
xl1 vcm p1 vcm vss sg13_hv_nmos w=60u l=0.45u
xl1b vcm p1b vcm vdda sg13_hv_pmos w=60u l=0.45u
xl2 vcm p2 vcm vss sg13_hv_nmos w=60u l=0.45u
xl2b vcm p2b vcm vdda sg13_hv_pmos w=60u l=0.45u
xl1e vcm p1e vcm vss sg13_hv_nmos w=15u l=0.45u
xl1eb vcm p1eb vcm vdda sg13_hv_pmos w=15u l=0.45u
xl2e vcm p2e vcm vss sg13_hv_nmos w=15u l=0.45u
xl2eb vcm p2eb vcm vdda sg13_hv_pmos w=15u l=0.45u
cw1 p1 vss 20f
cw1b p1b vss 20f
cw2 p2 vss 20f
cw2b p2b vss 20f

* comparator as strobe load
xcmp vcm vcm cmpclk dp dn vdda vss comparator

.option method=gear reltol=1e-4
* start from zero, the phase loop has no easy operating point
.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(cmpclk) i(vddcg) v(vddcg)
tran 1n 8.2u uic
let vh = v(vddcg)[0]
let lo = 0.1*vh
let hi = 0.9*vh
let mid = 0.5*vh

* gaps in the second period, from 4 us, all edges below 10 % of vdda
meas tran t1f when v(p1)=lo td=4u fall=1 > /dev/null
meas tran t1r when v(p1)=lo td=4u rise=1 > /dev/null
meas tran t1er when v(p1e)=lo td=4u rise=1 > /dev/null
meas tran t2f when v(p2)=lo td=4u fall=1 > /dev/null
meas tran t2r when v(p2)=lo td=4u rise=1 > /dev/null
meas tran t2er when v(p2e)=lo td=4u rise=1 > /dev/null
let gap = min(t2r - t1f, t2er - t1f)
let gap = min(gap, min(t1r - t2f, t1er - t2f))
let gap_ns = 1e9*gap

* complements against the other phase, pmos off above 90 % of vdda
meas tran tb1r when v(p1b)=hi td=4u rise=1 > /dev/null
meas tran tb1f when v(p1b)=hi td=4u fall=1 > /dev/null
meas tran tb2r when v(p2b)=hi td=4u rise=1 > /dev/null
meas tran tb2f when v(p2b)=hi td=4u fall=1 > /dev/null
let gapb = min(tb2f - tb1r, tb1f - tb2r)
let gap_complement_ns = 1e9*gapb

* early lead at half of vdda
meas tran t1m when v(p1)=mid td=4u fall=1 > /dev/null
meas tran t1em when v(p1e)=mid td=4u fall=1 > /dev/null
meas tran t2m when v(p2)=mid td=4u fall=1 > /dev/null
meas tran t2em when v(p2e)=mid td=4u fall=1 > /dev/null
let lead1 = t1m - t1em
let lead2 = t2m - t2em
let lead_min_ns = 1e9*min(lead1, lead2)
let lead_max_ns = 1e9*max(lead1, lead2)

* strobe follows p1e and ends before the next p1
meas tran tcr when v(cmpclk)=mid td=4u rise=1 > /dev/null
meas tran tcf when v(cmpclk)=mid td=4u fall=1 > /dev/null
meas tran t1rm when v(p1e)=mid td=4u rise=1 > /dev/null
let strobe_delay_ns = 1e9*(tcr - t1em)
let strobe_end_margin_ns = 1e9*(t1rm - tcf)

* decision held until p2 has switched off
let strobe_hold_ns = 1e9*(tcf - t2f)

* edges of the loaded phases
meas tran tr10 when v(p1)=lo td=4u rise=1 > /dev/null
meas tran tr90 when v(p1)=hi td=4u rise=1 > /dev/null
meas tran tf90 when v(p2)=hi td=4u fall=1 > /dev/null
meas tran tf10 when v(p2)=lo td=4u fall=1 > /dev/null
let edge_ns = 1e9*max(tr90 - tr10, tf10 - tf90)

* supply current over one period
let tend = 4.1u + 1/256k
meas tran iavg avg i(vddcg) from=4.1u to=tend > /dev/null
let supply_ua = -1e6*iavg

echo "gap_ns = $&gap_ns"
echo "gap_complement_ns = $&gap_complement_ns"
echo "lead_min_ns = $&lead_min_ns"
echo "lead_max_ns = $&lead_max_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_end_margin_ns = $&strobe_end_margin_ns"
echo "strobe_hold_ns = $&strobe_hold_ns"
echo "edge_ns = $&edge_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
