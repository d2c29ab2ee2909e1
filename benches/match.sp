* match: the two PMOS sources and two of the NMOS sinks against each other at the held code,
* outputs at 0.6 V. The code comes from the trim search in held.inc (the SAR's rule at the
* corner); signoff's mismatch samples give the spread. Prints sink_pct (isnk1 over isnk0) and
* source_pct (isrc1 over isrc0), in %, and the code; none unless the search and the outputs
* settled (isrc0 and isnk0 within 0.01 % over the last 5 us).
.include $ROOT/benches/held.inc
.param tset=20u
.csparam tset='tset'
.csparam tmeas='tset-0.2u'
.csparam tchk='tset-5.2u'
.control
* from the operating point at the held code the circuit rests: 1 us step limit (held.inc)
tran 50n $&tset 0 1u
meas tran ik0 find i(vk0) at=$&tmeas
meas tran ik1 find i(vk1) at=$&tmeas
meas tran is0 find i(vs0) at=$&tmeas
meas tran is1 find i(vs1) at=$&tmeas
meas tran ik05 find i(vk0) at=$&tchk
meas tran is05 find i(vs0) at=$&tchk
if abs(ik0/ik05 - 1) > 1e-4
  let settled = 0
end
if abs(is0/is05 - 1) > 1e-4
  let settled = 0
end
let sink_pct = 100*(ik1/ik0 - 1)
let source_pct = 100*(is1/is0 - 1)
if settled
  echo "sink_pct = $&sink_pct"
  echo "source_pct = $&source_pct"
else
  echo "match: not settled; no figures"
end
.endc
.end
