* stability: the self-biased core loop with its real loads: core, start-up, trim at code 16,
* mirror bank (sources and sinks held at 0.6 V, the copy into rcal) and rcal, constant supply, en high
* through 1 kOhm. Once settled, a current step of 2 % of the core branch current (read from a
* first short run through the trim's ground, vtv; 10 nA at tt), with 10 ns edges, is injected
* into the resistor node rs from the bench. Output: isrc0.
*   overshoot_pct  100 x max(0, max after the step of (I - I_final)/(I_final - I_initial))
* I_initial is read just before the step, I_final at the end; the deck also prints how much the
* output still moves over the last 5 us, against the step, as settle_pct. No overshoot_pct unless
* the output held within 1 % of the step over the 5 us before it and the 5 us at the end.
.param istep=0 tstep=10u tstop=60u
.csparam tstep='tstep'
.csparam tpre='tstep-0.1u'
.csparam tpre5='tstep-5u'
.csparam tstop='tstop'
.csparam tfin='tstop-0.2u'
.csparam tfin5='tstop-5.2u'
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
xcore vdd 0 en pb nb nc rs inj core
xsu vdd 0 en pb nb inj ok startup
xtrim vdd tv rs t0 t1 t2 t3 t4 trim
vtv tv 0 0
* code 16: t4 high through 1 kOhm, the others low
rt4 ens t4 1k
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
xmir vdd 0 en pb ical s0 s1 k0 k1 k2 k3 mirrors
* estimated wires between the cells, as in the top level
xwpb pb 0 cparasitic c=250f
xwnb nb 0 cparasitic c=30f
xwical ical 0 cparasitic c=30f
xrc ical 0 rcal
vk0 k0 0 0.6
vk1 k1 0 0.6
vk2 k2 0 0.6
vk3 k3 0 0.6
vs0 s0 0 0.6
vs1 s1 0 0.6
* the bench's step into rs
iinj 0 rs pwl(0 0 {tstep} 0 {tstep+10n} {istep})
.save i(vs0) i(vtv)
.control
option noinit
* the core branch current, settled (no step yet)
tran 10n 2u
meas tran ibr find i(vtv) at=1.9u
let istepv = 0.02*ibr
echo "core branch $&ibr A, step $&istepv A"
alterparam istep = $&istepv
reset
tran 10n $&tstop 0 50n
meas tran ipre5 find i(vs0) at=$&tpre5
meas tran iini find i(vs0) at=$&tpre
meas tran ifin find i(vs0) at=$&tfin
meas tran ifin5 find i(vs0) at=$&tfin5
let di = ifin - iini
let ov = (i(vs0) - ifin)/di
meas tran ovmax max ov from=$&tstep to=$&tstop
meas tran tov max_at ov from=$&tstep to=$&tstop
meas tran t90 when ov=-0.1 td=$&tstep cross=1
let t90_us = (t90 - tstep)*1e6
let tov_us = (tov - tstep)*1e6
let step_pct = 100*di/iini
let pre_pct = 100*(iini - ipre5)/di
let settle_pct = 100*(ifin - ifin5)/di
echo "isrc0 $&iini A before the step, $&ifin A at the end ($&step_pct %); before the step it moved $&pre_pct % of the step in 5 us"
echo "settle_pct = $&settle_pct"
echo "90 % of the step $&t90_us us after it; largest (I - I_final)/(I_final - I_initial) $&tov_us us after it"
let overshoot_pct = 100*ovmax
if ovmax < 0
  let overshoot_pct = 0
end
if abs(pre_pct) < 1 & abs(settle_pct) < 1
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "stability: not settled; no figure"
end
.endc
.end
