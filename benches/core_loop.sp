* core_loop: the core alone, its loop closed through kit resistors of the trim's code-16 value
* (as the trim draws them: 11 rsil 0.5/100 units, then 25 rhigh 4/7.05 units and a half unit;
* no switch). en high through 1 kOhm; pb and nb carry the top level's estimated wires. The loop
* is started by a 1 uA pulse into inj for 2 us (the start-up's job), then left alone. A replica
* of half of rcal (80.5 of its 161 rhigh units) with VREF across it gives the calibration target
* at the same corner.
* Prints, if the current held within 0.01 % over the last 5 us:
*   ibranch_ua  the current in the trim (the resistor branch) at the end, in uA
*   vr_mv       the voltage across it, n UT ln 16
*   x16         ibranch over the branch's calibration target, VREF / R_cal = VREF / (2 R_h), R_h
*               the half (the diode is two PMOS units, the cal copy two units' current carrying
*               VREF / R_cal). The search reaches the
*               target from code 0 (R_core 23.5 units) to 31 (39 units) against 31.5 at code 16,
*               so x16 must lie within 23.5/31.5 = 0.746 and 39/31.5 = 1.238.
.param tstop=60u
.csparam tmeas='tstop-0.2u'
.csparam tchk='tstop-5.2u'
.csparam tstop='tstop'
.csparam vrefv='vref'
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
xcore vdd 0 en pb nb nc rs inj core
iinj vdd inj pwl(0 0 1u 0 1.1u 1u 3u 1u 3.1u 0)
xwpb pb 0 cparasitic c=250f
xwnb nb 0 cparasitic c=30f
.subckt r8 a b vss
xr1 a n1 vss rhigh w=4u l=7.05u m=1 b=0
xr2 n1 n2 vss rhigh w=4u l=7.05u m=1 b=0
xr3 n2 n3 vss rhigh w=4u l=7.05u m=1 b=0
xr4 n3 n4 vss rhigh w=4u l=7.05u m=1 b=0
xr5 n4 n5 vss rhigh w=4u l=7.05u m=1 b=0
xr6 n5 n6 vss rhigh w=4u l=7.05u m=1 b=0
xr7 n6 n7 vss rhigh w=4u l=7.05u m=1 b=0
xr8 n7 b vss rhigh w=4u l=7.05u m=1 b=0
.ends r8
.subckt s11 a b vss
xl1 a n1 vss rsil w=0.5u l=100u m=1 b=0
xl2 n1 n2 vss rsil w=0.5u l=100u m=1 b=0
xl3 n2 n3 vss rsil w=0.5u l=100u m=1 b=0
xl4 n3 n4 vss rsil w=0.5u l=100u m=1 b=0
xl5 n4 n5 vss rsil w=0.5u l=100u m=1 b=0
xl6 n5 n6 vss rsil w=0.5u l=100u m=1 b=0
xl7 n6 n7 vss rsil w=0.5u l=100u m=1 b=0
xl8 n7 n8 vss rsil w=0.5u l=100u m=1 b=0
xl9 n8 n9 vss rsil w=0.5u l=100u m=1 b=0
xl10 n9 n10 vss rsil w=0.5u l=100u m=1 b=0
xl11 n10 b vss rsil w=0.5u l=100u m=1 b=0
.ends s11
* the core resistor at code 16
vrs rs r0 0
xsl r0 r1 0 s11
xs1 r1 r2 0 r8
xs2 r2 r3 0 r8
xs3 r3 r4 0 r8
xu1 r4 r5 0 rhigh w=4u l=7.05u m=1 b=0
xuh r5 0 0 rhigh w=4u l=3.525u m=1 b=0
* half of rcal: 80 units and a half unit
vrf c0 0 {vref}
xc1 c0 c1 0 r8
xc2 c1 c2 0 r8
xc3 c2 c3 0 r8
xc4 c3 c4 0 r8
xc5 c4 c5 0 r8
xc6 c5 c6 0 r8
xc7 c6 c7 0 r8
xc8 c7 c8 0 r8
xc9 c8 c9 0 r8
xc10 c9 c10 0 r8
xch c10 0 0 rhigh w=4u l=3.525u m=1 b=0
.save i(vrs) v(rs) i(vrf)
.control
tran 20n $&tstop
meas tran ib find i(vrs) at=$&tmeas
meas tran ib5 find i(vrs) at=$&tchk
meas tran vr find v(rs) at=$&tmeas
meas tran ir find i(vrf) at=$&tmeas
let ibranch_ua = 1e6*ib
let vr_mv = 1e3*vr
let x16 = ib/(-0.5*ir)
if abs(ib/ib5 - 1) < 1e-4
  echo "ibranch_ua = $&ibranch_ua"
  echo "vr_mv = $&vr_mv"
  echo "x16 = $&x16"
else
  echo "core_loop: not settled; no figures"
end
.endc
.end
