* injector: the start-up alone, its two injectors. en high through 1 kOhm; inj held at 0 V by
* vinj (the shunt then carries nothing, and vinj takes the weak injector's whole current). nb comes
* from a diode-connected kit NMOS, one MN1 unit (30/3), fed by the bench. Two states:
*   core off:     pb held at the supply by vpb (the core's PMOS diode carrying nothing), nb fed 0
*   core running: pb held 0.55 V below the supply (the core's diode at 0.5 uA), nb fed 0.5 uA
* Figures:
*   iw_lo_na     the weak injector's current, core off, at 1.08 V
*   iw_hi_na     the same at 1.32 V
*   iw_move_pct  its change from 1.08 to 1.32 V, in %
*   strong_ua    the strong injector's current pulled from pb, core off (pb at the supply), 1.08 V
*   leak_na      the strong injector's leakage once the core runs, at the corner's supply: the
*                magnitude of the current through vpb, pulled from pb or pushed into it
* Each run must end settled (its current within 0.01 % or 1 pA over its last 5 us).
.param vs={vdd} ib=0 dpb=0
.csparam vdc='vdd'
vsup vdd 0 {vs}
ven ens 0 {vs}
ren ens en 1k
vpb pb 0 {vs-dpb}
vinj inj 0 0
inb vdd nb {ib}
xmn1 nb nb 0 0 sg13_lv_nmos w=30u l=3u ng=3
xsu vdd 0 en pb nb inj ok startup
.save i(vinj) i(vpb)
.control
* results in the const plot, seen from every run
setplot const
let ok = 1
let res = vector(4)
let k = 0
foreach run lo hi run
  if k = 0
    alterparam vs = 1.08
  end
  if k = 1
    alterparam vs = 1.32
  end
  if k = 2
    alterparam vs = $&vdc
    alterparam ib = 0.5u
    alterparam dpb = 0.55
  end
  reset
  tran 10n 10u
  meas tran iwa find i(vinj) at=9.8u
  meas tran iwb find i(vinj) at=4.8u
  meas tran ipa find i(vpb) at=9.8u
  meas tran ipb find i(vpb) at=4.8u
  if abs(iwa - iwb) > 1e-4*abs(iwa) + 1e-12
    let ok = 0
  end
  if abs(ipa - ipb) > 1e-4*abs(ipa) + 1e-12
    let ok = 0
  end
  if k = 0
    let res[0] = 1e9*iwa
    let res[2] = -1e6*ipa
  end
  if k = 1
    let res[1] = 1e9*iwa
  end
  if k = 2
    let res[3] = 1e9*abs(ipa)
  end
  let k = k + 1
end
if ok
  let lo = res[0]
  let hi = res[1]
  let st = res[2]
  let lk = res[3]
  let mv = 100*(hi/lo - 1)
  echo "iw_lo_na = $&lo"
  echo "iw_hi_na = $&hi"
  echo "iw_move_pct = $&mv"
  echo "strong_ua = $&st"
  echo "leak_na = $&lk"
else
  echo "injector: not settled; no figures"
end
.endc
.end
