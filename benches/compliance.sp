* compliance: the four NMOS sinks at the held code (the trim search in held.inc, the SAR's rule
* at the corner), their holding voltages moved together: 0.6 V, down to 0.35 V, held, then a
* slow ramp to 0.8 V. No wiring capacitance on the sink nodes here: on a ramp its C dV/dt would
* read as error. Reference: each sink's current where the ramp passes 0.6 V.
*   dev_pct  100 x max over the four sinks and over the ramp (0.35 to 0.8 V) of |I/I(0.6 V) - 1|
* The ramp of 50 us moves the sink nodes by 9 V/ms: through their ~30 fF that is 0.03 % of the
* output, the same all along the ramp and at its 0.6 V reference, so it cancels in the ratio
* (a 200 us ramp gives the same figure within 0.01 %). No figure unless the search settled and
* isnk0 held still (0.01 %) over the first microsecond at 0.6 V.
* Writes compliance.dat (the transient: the sink voltage v(k0) and the four sinks, taken positive)
* and compliance_ref.dat (the ramp's start and end times), from which scripts/curves.tcl draws the
* datasheet's curve.
.include $ROOT/benches/held.inc
.param ct0=2u ct1=3u ct2=6u tramp=50u
.csparam ct0='ct0'
.csparam ctc='ct0-1u'
.csparam ctc0='ct0-0.1u'
.csparam ct1='ct1'
.csparam ct2='ct2'
.csparam ct3='ct2+tramp'
.csparam cstop='ct2+tramp+0.2u'
.control
alterparam tk0 = $&ct0
alterparam tk1 = $&ct1
alterparam tk2 = $&ct2
alterparam tk3 = $&ct3
alterparam vklo = 0.35
alterparam vkhi = 0.8
reset
tran 50n $&cstop 0 200n
meas tran ic0 find i(vk0) at=$&ctc
meas tran ic1 find i(vk0) at=$&ctc0
if abs(ic1/ic0 - 1) > 1e-4
  let settled = 0
end
let dev = 0
foreach k 0 1 2 3
  meas tran iref find i(vk$k) when v(k0)=0.6 td=$&ct2
  let d = abs(i(vk$k)/iref - 1)
  meas tran dmax max d from=$&ct2 to=$&ct3
  meas tran tat max_at d from=$&ct2 to=$&ct3
  meas tran vat find v(k0) at=tat
  meas tran dlo find d at=$&ct2
  meas tran dhi find d at=$&ct3
  let dmax_pct = 100*dmax
  let dlo_pct = 100*dlo
  let dhi_pct = 100*dhi
  echo "sink $k: I(0.6 V) $&iref A, worst $&dmax_pct % at $&vat V; $&dlo_pct % at 0.35 V, $&dhi_pct % at 0.8 V"
  if $k = 0
    foreach v 0.40 0.45 0.50 0.70 0.75
      meas tran dv find d when v(k0)=$v td=$&ct2
      let dv_pct = 100*dv
      echo "sink 0 at $v V: $&dv_pct %"
    end
  end
  if dmax > dev
    let dev = dmax
  end
end
let dev_pct = 100*dev
if settled
  echo "dev_pct = $&dev_pct"
else
  echo "compliance: not settled; no figure"
end
let isnk0 = -i(vk0)
let isnk1 = -i(vk1)
let isnk2 = -i(vk2)
let isnk3 = -i(vk3)
set wr_singlescale
set wr_vecnames
wrdata compliance.dat v(k0) isnk0 isnk1 isnk2 isnk3
setplot new
let idx = 0
let t_ramp0 = ct2
let t_ramp1 = ct3
wrdata compliance_ref.dat t_ramp0 t_ramp1
.endc
.end
