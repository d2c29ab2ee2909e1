* mirror_match: the mirror bank alone. pb from a diode-connected kit PMOS, one core cell (4/10),
* fed 0.35 uA by the bench: the current of one core unit that calibration sets at slow_cold (outputs
* 0.69 uA). en high through 1 kOhm, ical held at vref, outputs held at 0.6 V.
* Prints, if isnk0 held within 0.01 % over the last 5 us:
*   sink_pct    100 (isnk1/isnk0 - 1)
*   source_pct  100 (isrc1/isrc0 - 1)
.param tstop=30u
.csparam tmeas='tstop-0.2u'
.csparam tchk='tstop-5.2u'
.csparam tstop='tstop'
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
xpd pb pb vdd vdd sg13_lv_pmos w=4u l=10u ng=1
ipb pb 0 0.35u
xwpb pb 0 cparasitic c=250f
vcal ical 0 {vref}
xmir vdd 0 en pb ical s0 s1 k0 k1 k2 k3 mirrors
vk0 k0 0 0.6
vk1 k1 0 0.6
vk2 k2 0 0.6
vk3 k3 0 0.6
vs0 s0 0 0.6
vs1 s1 0 0.6
.save i(vk0) i(vk1) i(vs0) i(vs1)
.control
tran 20n $&tstop
meas tran ik0 find i(vk0) at=$&tmeas
meas tran ik05 find i(vk0) at=$&tchk
meas tran ik1 find i(vk1) at=$&tmeas
meas tran is0 find i(vs0) at=$&tmeas
meas tran is1 find i(vs1) at=$&tmeas
let sink_pct = 100*(ik1/ik0 - 1)
let source_pct = 100*(is1/is0 - 1)
if abs(ik0/ik05 - 1) < 1e-4
  echo "sink_pct = $&sink_pct"
  echo "source_pct = $&source_pct"
else
  echo "mirror_match: not settled; no figures"
end
.endc
.end
