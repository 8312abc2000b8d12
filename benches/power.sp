okemod power: average power from both supplies in normal conversion
.include cells/okemod.spice

.param tclk=3.90625u settle=16 count=32
.csparam tclk={tclk}
.csparam settle={settle}
.csparam count={count}
.csparam vddalevel={vdd}
.csparam vdddlevel={vddd}

* supplies, references and inputs ramp up from zero together
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})

* reference and input through their source impedances
vrp vrefps 0 pwl(0 0 10u 2.25)
vrn vrefns 0 pwl(0 0 10u 0.75)
rrp vrefps vrefp 10
rrn vrefns vrefn 10
vip vinps 0 pwl(0 0 10u 1.5)
vinn vinns 0 pwl(0 0 10u 1.5)
rip vinps vinp 1k
rin vinns vinn 1k

* clock, normal conversion, mid-scale trim code
vclk clks 0 pulse(0 {vddd} 0 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50
vcal cal 0 0
vt5 trim5 0 {vddd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut vinp vinn vrefp vrefn clk cal trim0 trim1 trim2 trim3 trim4 trim5 bs vdda vddd 0 okemod
cbs bs 0 20f

* gear, because trap lets a held x1 drift by millivolts
* chgtol 1e-13 takes a fifth off the Newton iterations; the step bound of 50 ns keeps the
* truncation check able to see a jump, which after a 220 ns hold step it missed and let the
* solver cross a held latch (design notes, Steps in the hold phases)
.option method=gear klu chgtol=1e-13
.save i(vdda) i(vddd) v(bs) v(xdut.dp) v(xdut.yp) v(xdut.yn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.control
set num_threads=1
let tstep = tclk/16
let tstop = (settle + count + 1) * tclk
let tmax = 50n
let tfrom = settle * tclk
let tto = (settle + count) * tclk
tran $&tstep $&tstop 0 $&tmax uic
meas tran ianalog avg i(vdda) from=$&tfrom to=$&tto
meas tran idigital avg i(vddd) from=$&tfrom to=$&tto
let total_uw = -1e6 * (ianalog * vddalevel + idigital * vdddlevel)
print total_uw
linearize v(bs) v(xdut.dp) v(xdut.yp) v(xdut.yn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
wrdata wave.txt v(bs) v(xdut.dp) v(xdut.yp) v(xdut.yn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* sampling points within a cycle, on the linearized grid
let offset = 6*tstep
let strobe = 7*tstep
let p2_end = 15*tstep
echo "period $&tclk" > facts.txt
echo "offset $&offset" >> facts.txt
echo "strobe $&strobe" >> facts.txt
echo "p2_end $&p2_end" >> facts.txt
echo "vdda $&vddalevel" >> facts.txt
echo "vddd $&vdddlevel" >> facts.txt
echo "settle $&settle" >> facts.txt
echo "count $&count" >> facts.txt
.endc
.end
