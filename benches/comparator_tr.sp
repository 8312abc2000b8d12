comparator transient: 1 mV decisions of both signs from the adder's floating top node

.param period={1/256k}
.param vdiff=2.2m

* supplies
vdda vdda 0 {vdd}
vddcmp vddcmp 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vcmsrc vcmsrc 0 1.5
rcm vcmsrc vcm 10

* vdda-level clk through 50 ohm, 2 ns edges
vclk clksrc 0 pulse(0 {vdd} 0.2u 2n 2n {period/2-2n} {period})
rclk clksrc clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb cmpclk vdda vss clockgen

* x1 toggles sign in the middle of each p2, u and x2 stay at vcm
* 2.2 mv of x1 gives about 1 mv on the top node (300 ff of about 660 ff)
vx1p x1psrc 0 pwl(0 {1.5-vdiff/2} 3.1u {1.5-vdiff/2} 3.11u {1.5+vdiff/2} 7.0u {1.5+vdiff/2} 7.01u {1.5-vdiff/2})
vx1n x1nsrc 0 pwl(0 {1.5+vdiff/2} 3.1u {1.5+vdiff/2} 3.11u {1.5-vdiff/2} 7.0u {1.5-vdiff/2} 7.01u {1.5+vdiff/2})
rx1p x1psrc x1p 1k
rx1n x1nsrc x1n 1k
vusrc usrc 0 1.5
rup usrc up 1k
run usrc un 1k
rx2p usrc x2p 1k
rx2n usrc x2n 1k

xadd up un x1p x1n x2p x2n vcm p1 p1b p2 p2b yp yn vdda vss adder
xcmp yp yn cmpclk dp dn vddcmp vss comparator
xdown dp dn bs vddd vss downshift
xbsn bsl bs vss vss sg13_lv_nmos w=0.5u l=0.13u
xbsp bsl bs vddd vddd sg13_lv_pmos w=1u l=0.13u

.option method=gear reltol=1e-4
* start from zero, the phase loop has no easy operating point
.control
set num_threads=1
save i(vddcmp) v(p1) v(clk) v(p1e) v(cmpclk) v(yp) v(yn) v(dp) v(dn) v(bs) v(vdda) v(vddd)
tran 1n 11u uic
let vh = v(vdda)[0]
let mid = 0.5*vh
let hi90 = 0.9*vh
let midl = 0.5*v(vddd)[0]
let ydiff = v(yp) - v(yn)

* positive decision in the second cycle, negative in the third
meas tran tc2 when v(cmpclk)=mid td=4u rise=1 > /dev/null
meas tran td2 when v(dp)=mid td=4u rise=1 > /dev/null
meas tran tc3 when v(cmpclk)=mid td=8u rise=1 > /dev/null
meas tran td3 when v(dp)=mid td=8u fall=1 > /dev/null
let decision_ns = 1e9*max(td2 - tc2, td3 - tc3)

* top-node difference at the strobe
meas tran yd2 find ydiff when v(p1e)=mid td=4u fall=1 > /dev/null
meas tran yd3 find ydiff when v(p1e)=mid td=8u fall=1 > /dev/null
let input_mv = 1e3*min(abs(yd2), abs(yd3))

* sign both ways, held through p2
meas tran dp2 find v(dp) at=7.9u > /dev/null
meas tran dp3 find v(dp) at=10.9u > /dev/null
let sign_ok = (dp2 gt 0.9*vh) * (dp3 lt 0.1*vh) * (yd2 gt 0) * (yd3 lt 0)

* bitstream after the falling clk edge
meas tran tk2 when v(clk)=mid td=4u fall=1 > /dev/null
meas tran tb2 when v(bs)=midl td=4u rise=1 > /dev/null
meas tran tk3 when v(clk)=mid td=8u fall=1 > /dev/null
meas tran tb3 when v(bs)=midl td=8u fall=1 > /dev/null
let bs_delay_ns = 1e9*max(tb2 - tk2, tb3 - tk3)

* top-node kick between the strobe and the fall of p1
meas tran ycm0 find v(yp) when v(cmpclk)=mid td=4u rise=1 > /dev/null
meas tran yd0 find ydiff when v(cmpclk)=mid td=4u rise=1 > /dev/null
meas tran tp1 when v(p1)=hi90 td=4u fall=1 > /dev/null
meas tran ymax max v(yp) from=tc2 to=tp1 > /dev/null
meas tran ymin min v(yp) from=tc2 to=tp1 > /dev/null
meas tran ydmax max ydiff from=tc2 to=tp1 > /dev/null
meas tran ydmin min ydiff from=tc2 to=tp1 > /dev/null
let kickback_cm_mv = 1e3*max(ymax - ycm0, ycm0 - ymin)
let kickback_diff_mv = 1e3*max(ydmax - yd0, yd0 - ydmin)

* comparator supply current while holding, mid p2
meas tran iq find i(vddcmp) at=3.5u > /dev/null
let static_na = abs(1e9*iq)

echo "decision_ns = $&decision_ns"
echo "input_mv = $&input_mv"
echo "sign_ok = $&sign_ok"
echo "bs_delay_ns = $&bs_delay_ns"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "static_na = $&static_na"
.endc
.end
