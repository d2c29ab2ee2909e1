* startup: core, start-up, trim (code 16) and mirror bank, loaded as in the top level. The supply
* ramps in {tramp}, en with it through 1 kOhm. A second copy (b) runs at full supply from a
* started initial state (.ic on its gate lines): its final core current is the reference of the
* +-5% band. scripts/t95.tcl prints t95_us from the files written here (fails if the ramped copy
* does not end within 5% of the reference).
.param tramp=1u
.param tref='tramp*1.08/vdd'
.param tstop='tref+60u'
.csparam tref='tref'
.csparam tstop='tstop'
.csparam tmeas='tstop-0.5u'
.csparam tstep='tramp/200'
.csparam tmax='max(100n, tramp/2000)'
vsup vs 0 pwl(0 0 {tramp} {vdd})
rsup vs vdd 1
cdec vdd 0 10p
ren vs en 1k
xcore vdd 0 en pb nb nc rs inj core
xsu vdd 0 en pb nb inji ok startup
vinj inji inj 0
xtrim vdd tv rs t0 t1 t2 t3 t4 trim
vtv tv 0 0
rt4 vs t4 1k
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
* reference copy at full supply, started by its initial state
vsupb vddb 0 {vdd}
xcoreb vddb 0 vddb pbb nbb ncb rsb injb core
xsub vddb 0 vddb pbb nbb injb okb startup
xtrimb vddb tvb rsb 0 0 0 0 vddb trim
vtvb tvb 0 0
xmirb vddb 0 vddb pbb icalb s0b s1b k0b k1b k2b k3b mirrors
* estimated wires between the cells, as in the top level
xwpbb pbb 0 cparasitic c=250f
xwnbb nbb 0 cparasitic c=30f
xwicalb icalb 0 cparasitic c=30f
xrcb icalb 0 rcal
vk0b k0b 0 0.6
vk1b k1b 0 0.6
vk2b k2b 0 0.6
vk3b k3b 0 0.6
vs0b s0b 0 0.6
vs1b s1b 0 0.6
.ic v(pbb)='vdd-0.6' v(ncb)=0.3 v(nbb)=0.15
.save v(vdd) v(ok) v(pb) i(vtv) i(vtvb) i(vinj)
.options method=gear reltol=1e-4
.control
* a step limit of a 2000th of the ramp, and at least 100 ns: on a 1 ms ramp the default limit
* (5 us, the print step) steps across the core's start-up event at about 0.45 V, and at ss, -40 C
* Newton then fails ('timestep too small', node vdd); 500 ns there gives the same figures as the
* 100 ns once used, in a quarter of the CPU time (design notes 63)
tran $&tstep $&tstop 0 $&tmax
let ia = i(vtv)
let ib = i(vtvb)
meas tran ifin find ib at=$&tmeas
meas tran iend find ia at=$&tmeas
meas tran ijn find i(vinj) at=$&tmeas
let inj_na = ijn*1e9
echo "inj_na = $&inj_na"
let icore_ua = iend*1e6
echo "icore_ua = $&icore_ua"
set wr_singlescale
set wr_vecnames
wrdata startup.dat ia
setplot new
let idx = 0
let tref = tref
let ifinal = tran1.ifin
wrdata ref.dat idx tref ifinal
.endc
.end
