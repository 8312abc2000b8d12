ota1_ac: ota1 gain and loop margins in both phase networks at trim codes 0, 32 and 63

.include cells/ota1.spice
.include cells/int1sc.spice
.include cells/bias.spice
.include cells/trimref.spice
.include cells/trimdac.spice

* one integrator with its own bias and trim, switches held in one phase
* loop broken at the amplifier inputs (differential) and at cmfb (common mode)
.subckt ota1_fixture vdda vss vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b gpnet gnnet inp inn cmnet cmpin outp outn
xbias ib1 ib2 ibt vcasc vdda vss bias
* ota2 bias diode
xload2 ib2 ib2 vdda vdda sg13_hv_pmos w=2u l=4u
xref vrefn ibt iref vdda vss trimref
xdac t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b iref mirp mirn vdda vss trimdac
xsc vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vss vss vdda gpnet gnnet outp outn cmnet vcmb vdda vss int1sc
xota inp inn outp outn cmpin mirp mirn ib1 vcmb vdda vss ota1

* p1 loads on x1: cs2 against vcm, cf1 taken to vcm as its worst case
* in p2 their plates go to vcm, ota2 input taken as vcm, so no node floats
xs2pn outp p1 s2pb vss sg13_hv_nmos w=1u l=0.45u
xs2pp outp p1b s2pb vdda sg13_hv_pmos w=3u l=0.45u
xs2p s2pt s2pb cap_cmim w=12.86u l=12.86u
xs2ptn s2pt p1e vcm vss sg13_hv_nmos w=1u l=0.45u
xs2ptp s2pt p1eb vcm vdda sg13_hv_pmos w=3u l=0.45u
xs2nn outn p1 s2nb vss sg13_hv_nmos w=1u l=0.45u
xs2np outn p1b s2nb vdda sg13_hv_pmos w=3u l=0.45u
xs2n s2nt s2nb cap_cmim w=12.86u l=12.86u
xs2ntn s2nt p1e vcm vss sg13_hv_nmos w=1u l=0.45u
xs2ntp s2nt p1eb vcm vdda sg13_hv_pmos w=3u l=0.45u
xf1pn outp p1 f1pb vss sg13_hv_nmos w=1u l=0.45u
xf1pp outp p1b f1pb vdda sg13_hv_pmos w=1u l=0.45u
xf1p vcm f1pb cap_cmim w=14.09u l=14.09u
xf1nn outn p1 f1nb vss sg13_hv_nmos w=1u l=0.45u
xf1np outn p1b f1nb vdda sg13_hv_pmos w=1u l=0.45u
xf1n vcm f1nb cap_cmim w=14.09u l=14.09u
xs2pr s2pb p2 vcm vss sg13_hv_nmos w=1u l=0.45u
xs2pt s2pt p2e vcm vss sg13_hv_nmos w=1u l=0.45u
xs2nr s2nb p2 vcm vss sg13_hv_nmos w=1u l=0.45u
xs2nt s2nt p2e vcm vss sg13_hv_nmos w=1u l=0.45u
xf1pr f1pb p2 vcm vss sg13_hv_nmos w=1u l=0.45u
xf1nr f1nb p2 vcm vss sg13_hv_nmos w=1u l=0.45u

* dc point only: 1 gohm across ci1 and, at cmfb, the averaged steady state of the sc cmfb
* (cmfb = vcmb + output common mode - vcm); both corners lie below 1 khz and leave the ac loops alone
rdcp outp gnnet 1e9
rdcn outn gpnet 1e9
bcmdc cmset vss v = v(vcmb) + (v(outp) + v(outn)) / 2 - v(vcm)
rcmdc cmset cmnet 1e9
.ends

vdd vdda 0 {vdd}
vhigh hi 0 {vdd}
vrp rp 0 2.25
rrp rp vrefp 10
vrn rn 0 0.75
rrn rn vrefn 10
vcms cs 0 1.5
rcms cs vcm 10
vin vi 0 1.5

* decision held at v = +1, input at common mode
rinpp1c0 vi vinpp1c0 1k
rinnp1c0 vi vinnp1c0 1k
xp1c0 vdda 0 vinpp1c0 vinnp1c0 vrefp vrefn vcm hi 0 hi 0 0 hi 0 hi
+ 0 0 0 0 0 0 hi hi hi hi hi hi gpp1c0 gnp1c0 ipp1c0 inp1c0 cnp1c0 cpp1c0 opp1c0 onp1c0 ota1_fixture
vjpp1c0 ipp1c0 gpp1c0 dc 0 ac 0.5
vjnp1c0 inp1c0 gnp1c0 dc 0 ac 0.5 180
vjcp1c0 cpp1c0 cnp1c0 dc 0 ac 0

rinpp1c32 vi vinpp1c32 1k
rinnp1c32 vi vinnp1c32 1k
xp1c32 vdda 0 vinpp1c32 vinnp1c32 vrefp vrefn vcm hi 0 hi 0 0 hi 0 hi
+ 0 0 0 0 0 hi hi hi hi hi hi 0 gpp1c32 gnp1c32 ipp1c32 inp1c32 cnp1c32 cpp1c32 opp1c32 onp1c32 ota1_fixture
vjpp1c32 ipp1c32 gpp1c32 dc 0 ac 0.5
vjnp1c32 inp1c32 gnp1c32 dc 0 ac 0.5 180
vjcp1c32 cpp1c32 cnp1c32 dc 0 ac 0

rinpp1c63 vi vinpp1c63 1k
rinnp1c63 vi vinnp1c63 1k
xp1c63 vdda 0 vinpp1c63 vinnp1c63 vrefp vrefn vcm hi 0 hi 0 0 hi 0 hi
+ hi hi hi hi hi hi 0 0 0 0 0 0 gpp1c63 gnp1c63 ipp1c63 inp1c63 cnp1c63 cpp1c63 opp1c63 onp1c63 ota1_fixture
vjpp1c63 ipp1c63 gpp1c63 dc 0 ac 0.5
vjnp1c63 inp1c63 gnp1c63 dc 0 ac 0.5 180
vjcp1c63 cpp1c63 cnp1c63 dc 0 ac 0

rinpp2c0 vi vinpp2c0 1k
rinnp2c0 vi vinnp2c0 1k
xp2c0 vdda 0 vinpp2c0 vinnp2c0 vrefp vrefn vcm 0 hi 0 hi hi 0 hi 0
+ 0 0 0 0 0 0 hi hi hi hi hi hi gpp2c0 gnp2c0 ipp2c0 inp2c0 cnp2c0 cpp2c0 opp2c0 onp2c0 ota1_fixture
vjpp2c0 ipp2c0 gpp2c0 dc 0 ac 0.5
vjnp2c0 inp2c0 gnp2c0 dc 0 ac 0.5 180
vjcp2c0 cpp2c0 cnp2c0 dc 0 ac 0

rinpp2c32 vi vinpp2c32 1k
rinnp2c32 vi vinnp2c32 1k
xp2c32 vdda 0 vinpp2c32 vinnp2c32 vrefp vrefn vcm 0 hi 0 hi hi 0 hi 0
+ 0 0 0 0 0 hi hi hi hi hi hi 0 gpp2c32 gnp2c32 ipp2c32 inp2c32 cnp2c32 cpp2c32 opp2c32 onp2c32 ota1_fixture
vjpp2c32 ipp2c32 gpp2c32 dc 0 ac 0.5
vjnp2c32 inp2c32 gnp2c32 dc 0 ac 0.5 180
vjcp2c32 cpp2c32 cnp2c32 dc 0 ac 0

rinpp2c63 vi vinpp2c63 1k
rinnp2c63 vi vinnp2c63 1k
xp2c63 vdda 0 vinpp2c63 vinnp2c63 vrefp vrefn vcm 0 hi 0 hi hi 0 hi 0
+ hi hi hi hi hi hi 0 0 0 0 0 0 gpp2c63 gnp2c63 ipp2c63 inp2c63 cnp2c63 cpp2c63 opp2c63 onp2c63 ota1_fixture
vjpp2c63 ipp2c63 gpp2c63 dc 0 ac 0.5
vjnp2c63 inp2c63 gnp2c63 dc 0 ac 0.5 180
vjcp2c63 cpp2c63 cnp2c63 dc 0 ac 0

.control
set num_threads=1
op
ac dec 20 1 1g
set diffplot = $curplot
foreach c p1c0 p1c32 p1c63 p2c0 p2c32 p2c63
  alter vjp{$c} acmag = 0
  alter vjn{$c} acmag = 0
  alter vjc{$c} acmag = 1
end
ac dec 20 1 1g
set cmplot = $curplot

* crossing of |x| = 1, log-interpolated, and the phase there
let gain = 1e9
let ugf = 1e12
let pm = 1e3
let cmpm = 1e3
let found = 0
foreach c p1c0 p1c32 p1c63 p2c0 p2c32 p2c63
  let vd = {$diffplot}.ip{$c} - {$diffplot}.in{$c}
  let a = ({$diffplot}.op{$c} - {$diffplot}.on{$c}) / vd
  let t = -({$diffplot}.gp{$c} - {$diffplot}.gn{$c}) / vd
  let amag = mag(a)
  let tmag = mag(t)
  let tph = cph(t) * 180 / pi
  let f = real(frequency)
  let gain0 = db(amag[0])
  if gain0 < gain
    let gain = gain0
  end
  let n = length(f)
  let k = 1
  let fa = 0
  let ft = 0
  let pt = 0
  while k < n
    if fa = 0
      if amag[k] < 1
        let w = log(amag[k - 1]) / (log(amag[k - 1]) - log(amag[k]))
        let fa = exp(log(f[k - 1]) + w * (log(f[k]) - log(f[k - 1])))
      end
    end
    if ft = 0
      if tmag[k] < 1
        let w = log(tmag[k - 1]) / (log(tmag[k - 1]) - log(tmag[k]))
        let ft = exp(log(f[k - 1]) + w * (log(f[k]) - log(f[k - 1])))
        let pt = 180 + tph[k - 1] + w * (tph[k] - tph[k - 1])
      end
    end
    let k = k + 1
  end
  let vc = cp{$c} - cn{$c}
  let tc = -cn{$c} / vc
  let cmag = mag(tc)
  let cph = cph(tc) * 180 / pi
  let k = 1
  let fc = 0
  let pc = 0
  while k < n
    if fc = 0
      if cmag[k] < 1
        let w = log(cmag[k - 1]) / (log(cmag[k - 1]) - log(cmag[k]))
        let fc = exp(log(f[k - 1]) + w * (log(f[k]) - log(f[k - 1])))
        let pc = 180 + cph[k - 1] + w * (cph[k] - cph[k - 1])
      end
    end
    let k = k + 1
  end
  echo $c: gain $&gain0 db, ugf $&fa hz, loop crossover $&ft hz pm $&pt deg, cm crossover $&fc hz pm $&pc deg
  if fa = 0
    let found = found + 1
  end
  if ft = 0
    let found = found + 1
  end
  if fc = 0
    let found = found + 1
  end
  if fa < ugf
    let ugf = fa
  end
  if pt < pm
    let pm = pt
  end
  if pc < cmpm
    let cmpm = pc
  end
end

* a missing crossing leaves the figures unprinted, which fails the run
if found = 0
  let ugf = ugf / 1e6
  echo gain_db = $&gain
  echo ugf_mhz = $&ugf
  echo pm_deg = $&pm
  echo cm_pm_deg = $&cmpm
else
  echo crossing missing in $&found loops
end
.endc
.end
