ota2_ac: ota2 gain and loop margins in both phase networks

.include cells/ota2.spice
.include cells/int2sc.spice
.include cells/adder.spice
.include cells/bias.spice

* supplies and references
vdd vdda 0 {vdd}
vhi hi 0 {vdd}
vcms cs 0 1.5
rcms cs vcm 10

* x1 held at common mode
vx1 xs 0 1.5
rx1p xs x1p 1k
rx1n xs x1n 1k

* bias, the other outputs into their own diodes
xbias ib1 ib2 ibt vcasc vdda 0 bias
xload1 ib1 ib1 vdda vdda sg13_hv_pmos w=2u l=4u
xloadt ibt ibt vdda vdda sg13_hv_pmos w=2u l=8u

* integrator 2
xsc x1p x1n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb gp gn x2p x2n cmnet vcmb vdda 0 int2sc
xota inp inn x2p x2n cmin ib2 vcmb vdda 0 ota2

* adder on x2 with u and x1 at common mode. its top node floats in p1 with only
* the small comparator gates on it, so 1 gohm holds its dc level
xadd vcm vcm x1p x1n x2p x2n vcm p1 p1b p2 p2b yp yn vdda 0 adder
ryp yp vcm 1e9
ryn yn vcm 1e9

* loops broken at the amplifier inputs (differential) and at cmfb (common mode)
vjp inp gp dc 0 ac 0.5
vjn inn gn dc 0 ac 0.5 180
vjc cmin cmnet dc 0 ac 0

* dc point only: 1 gohm across ci2, and at cmfb the averaged steady state of the
* sc cmfb (cmfb = vcmb + output common mode - vcm). both corners lie below 1 khz
rdcp x2p gn 1e9
rdcn x2n gp 1e9
bcmdc cmset 0 v = v(vcmb) + (v(x2p) + v(x2n)) / 2 - v(vcm)
rcmdc cmset cmnet 1e9

* phases, set per case below
vp1 p1 0 0
vp1b p1b 0 0
vp1e p1e 0 0
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 0
vp2e p2e 0 0
vp2eb p2eb 0 0

* switch nodes held only by off devices can stall the operating point, and
* 1 tohm on every node settles them without touching the loops
.option rshunt=1e12

.control
set num_threads=1
save x2p x2n gp gn inp inn cmin cmnet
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

  * differential loop
  alter vjp acmag = 0.5
  alter vjn acmag = 0.5
  alter vjc acmag = 0
  destroy all
  ac dec 20 1 1g
  let f = real(frequency)
  let n = length(f)
  let vd = inp - inn
  let amag = mag((x2p - x2n) / vd)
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
  echo p$phase network: gain $&gain0 dB ugf $&fam MHz loop crossover $&ftm MHz pm $&pt deg cm crossover $&fcm MHz pm $&pc deg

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
