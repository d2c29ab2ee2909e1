* offset: calibration comparator (preamp + latch), offset, preamp gain, resolution time
*
* vc ramps slowly across vref (vref - 6 mV to vref + 6 mV in 60 strobe periods, 0.2 mV a
* decision: +-7 sigma of the 0.8 mV aim, quantisation 0.06 mV rms) through 400 kOhm, the source
* impedance of rcal; vref comes through 10 kOhm. The
* strobe comes from a kit AND gate (clock and enable, as the SAR's clock gate: the enable moves
* only while the clock is low) fed from a pulse at fclk through 1 kOhm with 10 ns edges, enabled
* through the ramp and gated off after it. The kit clock-gate cell itself is not used here: its
* latch nets carry no linear capacitance, and at its clock edges the simulator's steps overrun
* them and stall or flip the latch; cmp loads a kit buffer input
* (as the SAR flip-flop's D). After the ramp cal_en falls, as at done. Figures:
*   offset_mv  vc - vref at which cmp first goes to 1 (signed), midway between the last 0 and
*              the first 1 decision, read on the ramp source (the nodes carry kickback)
*   gain_db    preamp gain, d(outp - outn) / d(vc - vref) from 3 mV below to 3 mV above vref,
*              read at the end of the precharge phase, when the outputs have settled
*   tres_ns    strobe (50%) to the SR latch's set input (nb, 50%) with the input 1 mV past the
*              trip point
*   iq_off_na  preamp and latch supply current after the ramp, cal_en = 0 and the strobe gated
*              off (the state after done)
*   ion_ua     preamp supply current with cal_en = 1
*   iunit_ua   the current of the core unit that the bias line stands for
* The pc line stands for the calibration bias line (cbias): its diode, a quarter of the core's
* PMOS unit (1/10), carries a quarter of vref over an rhigh replica of 0.8 MOhm at tt, so pc sits
* at the core unit's VSG and follows VREF/R over the corners as the calibrated core's does (a unit
* 0.5 uA at tt, ~0.35 uA slow_cold, ~0.8 uA fast_hot).

.param tper = {1/fclk}
.param tck0 = 5u
.param ncyc = 60
.param tstart = {tck0 + tper/2}
.param tend = {tstart + ncyc*tper}
.param toff = {tend + 2*tper}
.param tstop = {toff + 3*tper}
.param dvr = 6m
.csparam tper = {tper}
.csparam tstart = {tstart}
.csparam tend = {tend}
.csparam toff = {toff}
.csparam tstop = {tstop}
.csparam tck0 = {tck0}
.csparam vrefv = {vref}
.csparam vddv = {vdd}
.csparam slope = {2*dvr/(ncyc*tper)}
.csparam dvr = {dvr}

vdd vdd 0 {vdd}
vipa vdd vddp 0
vila vdd vddl 0

* pc bias (stands for cbias): its 1/10 diode fed a quarter of vref / R_replica
xpd pc pc vdd vdd sg13_lv_pmos w=1u l=10u ng=1
vrep rep 0 {vref}
vsns rep repm 0
xrep repm 0 0 rhigh w=1e-6 l=53e-6 b=9
fbias pc 0 vsns 0.25

* vref through 10 kOhm, vc ramp through 400 kOhm
vvr vrs 0 {vref}
rvr vrs vref 10k
vvc vcs 0 pwl(0 {vref-dvr} {tstart} {vref-dvr} {tend} {vref+dvr})
rvc vcs vc 400k

* cal_en: kit logic level through 1 kOhm, 10 ns edges, high from 3 us to toff
vcal cals 0 pwl(0 0 3u 0 {3u+10n} {vdd} {toff} {vdd} {toff+10n} 0)
rcal cals cal_en 1k

* strobe: clock through 1 kOhm into a kit AND gate; its enable (logic level through 1 kOhm)
* is high from 4 us to the end of the ramp. The clock is the same 10 ns trapezoid as a pulse
* source, written as a repeated PWL with a corner every 1 ns along each edge: the corners bound
* the simulator's steps while the gates switch (with a plain pulse, steps of several ns across
* the clock receiver's threshold now and then led to a timestep-too-small stop or a flipped SR
* latch, see the design notes)
vck cks 0 pwl(0 0 1n {vdd*0.1} 2n {vdd*0.2} 3n {vdd*0.3} 4n {vdd*0.4} 5n {vdd*0.5} 6n {vdd*0.6} 7n {vdd*0.7} 8n {vdd*0.8} 9n {vdd*0.9} 10n {vdd*1.0}
+ {tper/2} {vdd} {tper/2+1n} {vdd*0.9} {tper/2+2n} {vdd*0.8} {tper/2+3n} {vdd*0.7} {tper/2+4n} {vdd*0.6} {tper/2+5n} {vdd*0.5} {tper/2+6n} {vdd*0.4} {tper/2+7n} {vdd*0.3} {tper/2+8n} {vdd*0.2} {tper/2+9n} {vdd*0.1} {tper/2+10n} {vdd*0.0} {tper} 0)
+ r=0 td={tck0}
rck cks clk 1k
vge ges 0 pwl(0 0 4u 0 {4u+10n} {vdd} {tend+tper/4} {vdd} {tend+tper/4+10n} 0)
rge ges ge 1k
xcge ge 0 cparasitic c=5f
* wire load of the clock run (a node with gates alone and no capacitance of its own stalls the
* simulator at the clock edges)
xcclk clk 0 cparasitic c=5f
xcg strobe clk ge vdd 0 sg13g2_and2_1

xpre vddp 0 cal_en pc vc vref outp outn preamp
xlat vddl 0 strobe outp outn cmp latch
xld cmpb cmp vdd 0 sg13g2_buf_1

.save v(cmp) v(vcs) v(outp) v(outn) v(strobe) v(xlat.nb) v(pc) i(vipa) i(vila) i(vsns)

.control
tran 20n $&tstop 0 20n
* quiescent after the ramp: cal_en = 0, strobe gated off
let tq0 = toff + tper
meas tran iqp avg i(vipa) from=$&tq0 to=$&tstop
meas tran iql avg i(vila) from=$&tq0 to=$&tstop
let iq_off_na = (iqp + iql)*1e9
meas tran ion avg i(vipa) from=$&tstart to=$&tend
let ion_ua = ion*1e6
meas tran iun avg i(vsns) from=1u to=2.9u
let iunit_ua = iun*1e6
* polarity: cmp must be 0 at the start (vc 6 mV below vref) and 1 at the end
let vhalf = vddv/2
let tchk0 = tstart - tper/4
let tchk1 = tend - tper/4
meas tran cmp0 find v(cmp) at=$&tchk0
meas tran cmp1 find v(cmp) at=$&tchk1
if cmp0 > vhalf
  echo "Error: cmp is 1 with vc 6 mV below vref: polarity or offset beyond the ramp"
end
if cmp1 < vhalf
  echo "Error: cmp is 0 with vc 6 mV above vref: polarity or offset beyond the ramp"
end
* offset: first rise of cmp, ramp value half a period before it
meas tran tc when v(cmp)=$&vhalf rise=1 from=$&tstart
let tm = tc - tper/2
meas tran vm find v(vcs) at=$&tm
let offset_mv = (vm - vrefv)*1e3
* gain: outp - outn at the end of the precharge phase, 5 mV each side of vref
let ta = tck0 + tper*floor(0.25*(tend - tck0)/tper) - 20n
let tb = tck0 + tper*floor(0.75*(tend - tck0)/tper) - 20n
let vod = v(outp) - v(outn)
meas tran voa find vod at=$&ta
meas tran vob find vod at=$&tb
meas tran via find v(vcs) at=$&ta
meas tran vib find v(vcs) at=$&tb
let gain_db = 20*log10(abs((vob - voa)/(vib - via)))
* resolution time with the input 1 mV past the trip point
let t1 = tc + 1m/slope
meas tran tsr when v(strobe)=$&vhalf rise=1 from=$&t1
meas tran tnb when v(xlat.nb)=$&vhalf fall=1 from=$&tsr
let tres_ns = (tnb - tsr)*1e9
echo "offset_mv = $&offset_mv"
echo "gain_db = $&gain_db"
echo "tres_ns = $&tres_ns"
echo "iq_off_na = $&iq_off_na"
echo "ion_ua = $&ion_ua"
echo "iunit_ua = $&iunit_ua"
.endc
.end
