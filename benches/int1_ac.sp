int1_ac: ota1 dc gain inside the drawn first integrator, integrating phase, decision at +1

.include cells/int1.spice

* supplies, references and bias
vdd vdda 0 {vdd}
vhi hi 0 {vdd}
vrp rp 0 dc 2.25 ac 0.5
rrp rp vrefp 10
vrn rn 0 dc 0.75 ac 0.5 180
rrn rn vrefn 10
vcms cs 0 1.5
rcms cs vcm 10
iota ibias 0 1.25u

* input at common mode, normal conversion
vin vi 0 1.5
rinp vi vinp 1k
rinn vi vinn 1k

* integrating phase held, the reference steps in through cs1
xdut vinp vinn vrefp vrefn vcm 0 hi 0 hi hi 0 hi 0 hi 0 0 hi gp gn x1p x1n cmfb vcmb mirp mirn ibias vdda 0 int1

* dc point only: 1 gohm across ci1, and at cmfb the averaged steady state of the
* sc cmfb (cmfb = vcmb + output common mode - vcm)
rdcp x1p gn 1e9
rdcn x1n gp 1e9
bcmdc cmset 0 v = v(vcmb) + (v(x1p) + v(x1n)) / 2 - v(vcm)
rcmdc cmset cmfb 1e9

* trim code 32 balances mirp and mirn, so they are left to ota1's own diodes
.option rshunt=1e12

.control
set num_threads=1
save x1p x1n gp gn
ac dec 10 0.1 10
let gain = mag((x1p - x1n) / (gp - gn))
let gain_lf = db(gain[0])
echo gain_db = $&gain_lf
.endc
.end
