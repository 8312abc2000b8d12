ota1_ac: ota1 gain and loop margins in both phase networks at trim codes 0, 32 and 63

.include cells/ota1.spice
.include cells/int1sc.spice
.include cells/int2sc.spice
.include cells/adder.spice
.include cells/bias.spice
.include cells/trimref.spice
.include cells/trimdac.spice

* supplies and references
vdd vdda 0 {vdd}
vhi hi 0 {vdd}
vrp rp 0 2.25
rrp rp vrefp 10
vrn rn 0 0.75
rrn rn vrefn 10
vcms cs 0 1.5
rcms cs vcm 10

* input at common mode through the source resistance
vin vi 0 1.5
rinp vi vinp 1k
rinn vi vinn 1k

* bias, trim reference and trim dac
xbias ib1 ib2 ibt vcasc vdda 0 bias
xload2 ib2 ib2 vdda vdda sg13_hv_pmos w=2u l=4u
xref vrefn ibt iref vdda 0 trimref
xdac t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b iref mirp mirn vdda 0 trimdac

* integrator 1, decision held at v = +1
xsc vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb hi 0 0 hi
+ gp gn x1p x1n cmnet vcmb vdda 0 int1sc
xota inp inn x1p x1n cmin mirp mirn ib1 vcmb vdda 0 ota1

* next stage on x1: ota2 inputs, its outputs and cmfb taken as vcm
xsc2 x1p x1n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vcm vcm vcm vcm vcm vcm vdda 0 int2sc
* adder inputs u and x2 at vcm. its top node floats in p1 with only the small
* comparator gates on it, so 1 gohm holds its dc level and cf1 stays in series
* with cf0 and cf2
xadd vcm vcm x1p x1n vcm vcm vcm p1 p1b p2 p2b yp yn vdda 0 adder
ryp yp vcm 1e9
ryn yn vcm 1e9

* loops broken at the amplifier inputs (differential) and at cmfb (common mode)
vjp inp gp dc 0 ac 0.5
vjn inn gn dc 0 ac 0.5 180
vjc cmin cmnet dc 0 ac 0

* dc point only: 1 gohm across ci1, and at cmfb the averaged steady state of the
* sc cmfb (cmfb = vcmb + output common mode - vcm). both corners lie below 1 khz
rdcp x1p gn 1e9
rdcn x1n gp 1e9
bcmdc cmset 0 v = v(vcmb) + (v(x1p) + v(x1n)) / 2 - v(vcm)
rcmdc cmset cmnet 1e9

* phases and trim code, set per case below
vp1 p1 0 0
vp1b p1b 0 0
vp1e p1e 0 0
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 0
vp2e p2e 0 0
vp2eb p2eb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt0b t0b 0 0
vt1b t1b 0 0
vt2b t2b 0 0
vt3b t3b 0 0
vt4b t4b 0 0
vt5b t5b 0 0

* the decoder and switch nodes held only by off devices stall the operating point at
* ss and 85 c, and 1 tohm on every node settles them without touching the loops
.option rshunt=1e12

.control
set num_threads=1
save x1p x1n gp gn inp inn cmin cmnet
let vhigh = @vhi[dc]

let gain = 1e9
let ugf = 1e12
let pm = 1e3
let cmpm = 1e3
let missing = 0

* scalars live in the const plot so that they outlast each ac plot. old plots are
* destroyed before each ac, so a failed analysis leaves nothing stale to read
let n = 0
let k = 0
let w = 0
let margin = 0
let bit = 0
let level = 0
let levelb = 0
let gain0 = 0
let loopdc = 0
let cmdc = 0
let fa = 0
let ft = 0
let pt = 0
let fc = 0
let pc = 0
let fam = 0
let ftm = 0
let fcm = 0

* one fixture, each case re-biased by alter, because one operating point of six
* fixtures at once costs far more than six small ones
foreach phase 1 2
  let level = (2 - $phase) * vhigh
  let levelb = vhigh - level
  alter vp1 dc = $&level
  alter vp1e dc = $&level
  alter vp2b dc = $&level
  alter vp2eb dc = $&level
  alter vp1b dc = $&levelb
  alter vp1eb dc = $&levelb
  alter vp2 dc = $&levelb
  alter vp2e dc = $&levelb

  foreach code 0 32 63
    foreach k 0 1 2 3 4 5
      let bit = floor($code / 2^$k) - 2 * floor($code / 2^($k + 1))
      let level = bit * vhigh
      let levelb = vhigh - level
      alter vt$k dc = $&level
      alter vt{$k}b dc = $&levelb
    end

    * differential loop
    alter vjp acmag = 0.5
    alter vjn acmag = 0.5
    alter vjc acmag = 0
    destroy all
    ac dec 20 1 1g
    let f = real(frequency)
    let n = length(f)
    let vd = inp - inn
    let amag = mag((x1p - x1n) / vd)
    let t = -(gp - gn) / vd
    let tmag = mag(t)
    let tph = cph(t) * 180 / pi
    let gain0 = db(amag[0])
    let loopdc = real(t[0])
    let fa = 0
    let ft = 0
    let pt = 1e3
    let k = 1
    while k < n
      if amag[k - 1] >= 1
        if amag[k] < 1
          if fa = 0
            let w = log(amag[k - 1]) / (log(amag[k - 1]) - log(amag[k]))
            let fa = exp(log(f[k - 1]) + w * (log(f[k]) - log(f[k - 1])))
          end
        end
      end
      if (tmag[k - 1] - 1) * (tmag[k] - 1) <= 0
        if tmag[k - 1] <> tmag[k]
          let w = log(tmag[k - 1]) / (log(tmag[k - 1]) - log(tmag[k]))
          let margin = 180 + tph[k - 1] + w * (tph[k] - tph[k - 1])
          if margin < pt
            let pt = margin
            let ft = exp(log(f[k - 1]) + w * (log(f[k]) - log(f[k - 1])))
          end
        end
      end
      let k = k + 1
    end

    * common-mode loop
    alter vjp acmag = 0
    alter vjn acmag = 0
    alter vjc acmag = 1
    destroy all
    ac dec 20 1 1g
    let f = real(frequency)
    let tc = -cmnet / cmin
    let cmag = mag(tc)
    let cphase = cph(tc) * 180 / pi
    let cmdc = real(tc[0])
    let fc = 0
    let pc = 1e3
    let k = 1
    while k < n
      if (cmag[k - 1] - 1) * (cmag[k] - 1) <= 0
        if cmag[k - 1] <> cmag[k]
          let w = log(cmag[k - 1]) / (log(cmag[k - 1]) - log(cmag[k]))
          let margin = 180 + cphase[k - 1] + w * (cphase[k] - cphase[k - 1])
          if margin < pc
            let pc = margin
            let fc = exp(log(f[k - 1]) + w * (log(f[k]) - log(f[k - 1])))
          end
        end
      end
      let k = k + 1
    end

    let fam = fa / 1e6
    let ftm = ft / 1e6
    let fcm = fc / 1e6
    echo p$phase network code $code: gain $&gain0 dB ugf $&fam MHz loop crossover $&ftm MHz pm $&pt deg cm crossover $&fcm MHz pm $&pc deg

    * a crossing not found or a loop that is not negative at dc voids the case
    if fa = 0
      let missing = missing + 1
    end
    if ft = 0
      let missing = missing + 1
    end
    if fc = 0
      let missing = missing + 1
    end
    if loopdc < 1
      let missing = missing + 1
    end
    if cmdc < 1
      let missing = missing + 1
    end

    if gain0 < gain
      let gain = gain0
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
end

* the figures are printed only when every case found all its points
if missing = 0
  let ugf = ugf / 1e6
  echo gain_db = $&gain
  echo ugf_mhz = $&ugf
  echo pm_deg = $&pm
  echo cm_pm_deg = $&cmpm
else
  echo $&missing points missing so no figures
end
.endc
.end
