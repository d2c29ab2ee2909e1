* supply: the six outputs (held at 0.6 V) at the held code (the trim search in held.inc, the SAR's
* rule, at the corner's own supply), the supply then stepped from 1.08 V to 1.32 V in 30 mV steps
* with the code kept: the trim bits follow the supply as logic levels do (b* x vdd), en and cal_en
* with it. Each step restarts from the operating point and settles for tset.
*   supply_pct  100 x max over the six outputs and the nine supplies of |I(V)/I(1.08 V) - 1|
* Writes supply.dat: per supply (vdd_v, the scale) the four sinks (taken positive) and the two
* sources, from which scripts/curves.tcl draws the datasheet's curve.
* No figure unless the search settled and every output held within 0.01 % over each run's last
* 5 us. cal_en is high here (cal copy on), as in the other held-code benches; the whole bench's
* line row judges the outputs in sleep.
.include $ROOT/benches/held.inc
.param tset=20u
.csparam tset='tset'
.csparam tmeas='tset-0.2u'
.csparam tchk='tset-5u'
.control
* the table lives in the const plot, seen from every run's plot
setplot const
let vlist = vector(9)
let k0l = vector(9)
let k1l = vector(9)
let k2l = vector(9)
let k3l = vector(9)
let s0l = vector(9)
let s1l = vector(9)
let n = 0
foreach v 1.08 1.11 1.14 1.17 1.20 1.23 1.26 1.29 1.32
  alterparam vdd = $v
  reset
  tran 50n $&tset
  meas tran ik0 find i(vk0) at=$&tmeas
  meas tran ik1 find i(vk1) at=$&tmeas
  meas tran ik2 find i(vk2) at=$&tmeas
  meas tran ik3 find i(vk3) at=$&tmeas
  meas tran is0 find i(vs0) at=$&tmeas
  meas tran is1 find i(vs1) at=$&tmeas
  foreach o k0 k1 k2 k3 s0 s1
    meas tran iq find i(v$o) at=$&tmeas
    meas tran iq5 find i(v$o) at=$&tchk
    if abs(iq/iq5 - 1) > 1e-4
      let settled = 0
      echo "at $v V: output $o moved more than 0.01 % in the last 5 us"
    end
  end
  let vlist[n] = $v
  let k0l[n] = -ik0
  let k1l[n] = -ik1
  let k2l[n] = -ik2
  let k3l[n] = -ik3
  let s0l[n] = is0
  let s1l[n] = is1
  echo "at $v V: i(vk0) $&ik0 A, i(vs0) $&is0 A"
  let n = n + 1
end
* largest change against the 1.08 V value (element 0), over the six outputs
let worst = 0
foreach o k0l k1l k2l k3l s0l s1l
  let r = $o
  let d = vecmax(abs(r/r[0] - 1))
  if d > worst
    let worst = d
  end
end
let supply_pct = 100*worst
if settled
  echo "supply_pct = $&supply_pct"
else
  echo "supply: not settled; no figure"
end
setplot new
let vdd_v = const.vlist
let isnk0 = const.k0l
let isnk1 = const.k1l
let isnk2 = const.k2l
let isnk3 = const.k3l
let isrc0 = const.s0l
let isrc1 = const.s1l
set wr_singlescale
set wr_vecnames
wrdata supply.dat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.endc
.end
