okemod power: average power from both supplies in normal conversion
.include cells/okemod.spice

.param tclk=3.90625u settle=32 count=64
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

.save i(vdda) i(vddd)
.control
set num_threads=1
let tstep = tclk/8
let tstop = (settle + count) * tclk
let tfrom = settle * tclk
tran $&tstep $&tstop uic
meas tran ianalog avg i(vdda) from=$&tfrom to=$&tstop
meas tran idigital avg i(vddd) from=$&tfrom to=$&tstop
let total_uw = -1e6 * (ianalog * vddalevel + idigital * vdddlevel)
print total_uw
.endc
.end
