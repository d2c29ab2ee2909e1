* drift: output isrc0 (held at 0.6 V) at the held code found at the corner (the trim search in
* held.inc), the temperature then stepped from -40 to 85 C (nine steps) with the code kept.
* The first run is at the corner's own temperature (.temp), read back from a B source on temper.
*   drift_pct  100 x max over the nine temperatures of |I(T)/I(T_corner) - 1|
* Writes drift.dat: per temperature (temp_c, the scale) isrc0, isnk0 (taken positive) and the
* rhigh unit, from which scripts/curves.tcl draws the datasheet's curve.
* A replica rhigh unit (mismatch off) shows that the kit's resistor follows the temperature:
* rtc_ppm is its mean slope from -40 to 85 C over its 27 C value, about -2300 ppm/K.
* No figure unless the search settled and isrc0 held within 0.01 % over each run's last 5 us.
.include $ROOT/benches/held.inc
btc tcn 0 v=temper
xru ru 0 0 rhigh w=4u l=7.05u m=1 b=0 mm_ok=0
vru ru 0 5m
.save v(tcn) i(vru)
.param tset=20u
.csparam tset='tset'
.csparam tmeas='tset-0.2u'
.csparam tchk='tset-5u'
.control
* figures kept across the runs live in the const plot
setplot const
let iref = 0
let drift = 0
let rlo = 0
let rhi = 0
let rnom = 0
* the curve's table, one entry a temperature (nine: the figure's five and four between them)
let tl = vector(9)
let isl = vector(9)
let ikl = vector(9)
let rul = vector(9)
let n = 0
* at the corner's temperature (.temp, which the search in held.inc leaves as it is); each run
* starts from its operating point, where the circuit rests: 1 us step limit (held.inc)
tran 50n $&tset 0 1u
meas tran tcorner find v(tcn) at=$&tmeas
meas tran icorner find i(vs0) at=$&tmeas
let iref = icorner
echo "at the corner, $&tcorner C: isrc0 $&iref A"
foreach t -40 -20 0 10 27 40 55 70 85
  option temp = $t
  tran 50n $&tset 0 1u
  meas tran tnow find v(tcn) at=$&tmeas
  meas tran it find i(vs0) at=$&tmeas
  meas tran ik find i(vk0) at=$&tmeas
  meas tran it5 find i(vs0) at=$&tchk
  meas tran iru find i(vru) at=$&tmeas
  let runit = -5m/iru
  let tl[n] = tnow
  let isl[n] = it
  let ikl[n] = -ik
  let rul[n] = runit
  let n = n + 1
  let dev_pct = 100*(it/iref - 1)
  let moved_pct = 100*(it/it5 - 1)
  if abs(it/it5 - 1) > 1e-4
    let settled = 0
  end
  echo "at $&tnow C: isrc0 $&it A, $&dev_pct % (moved $&moved_pct % in the last 5 us), rhigh unit $&runit Ohm"
  if abs(it/iref - 1) > drift
    let drift = abs(it/iref - 1)
  end
  if $t = -40
    let rlo = runit
  end
  if $t = 27
    let rnom = runit
  end
  if $t = 85
    let rhi = runit
  end
end
let rtc_ppm = 1e6*(rhi - rlo)/(rnom*125)
let drift_pct = 100*drift
if settled
  echo "rtc_ppm = $&rtc_ppm"
  echo "drift_pct = $&drift_pct"
else
  echo "drift: not settled; no figures"
end
setplot new
let temp_c = const.tl
let isrc0 = const.isl
let isnk0 = const.ikl
let runit = const.rul
set wr_singlescale
set wr_vecnames
wrdata drift.dat isrc0 isnk0 runit
.endc
.end
