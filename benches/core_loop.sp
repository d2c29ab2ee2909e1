* core_loop: the core alone, its loop closed through a kit rhigh resistor of the trim's code-16
* value: R0 (0.75 + 0.5 x 16/31) = 62.5 units of rhigh 4/7.05 (62 units and a half unit, as the
* trim draws them; no switch). en high through 1 kOhm; pb and nb carry the top level's estimated
* wires. The loop is started by a 1 uA pulse into inj for 2 us (the start-up's job), then left
* alone. Prints, if the current held within 0.01 % over the last 5 us:
*   ibranch_ua  the current in the resistor (the resistor branch) at the end, in uA
*   vr_mv       the voltage across it, n UT ln 16
*   x16         ibranch over the calibration target VREF / (4 R_cal) at the same corner: R_cal is
*               80.5 units of the same rhigh unit (rcal), so x16 = V_R (4 x 80.5 / 62.5) / VREF.
*               The search reaches the target from code 0 (R_core 46.5 units) to 31 (77.5 units),
*               so x16 must lie within 46.5/62.5 = 0.744 and 77.5/62.5 = 1.240.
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
* the resistor: eight-unit sections of the trim's unit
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
vrs rs r0 0
xs1 r0 r1 0 r8
xs2 r1 r2 0 r8
xs3 r2 r3 0 r8
xs4 r3 r4 0 r8
xs5 r4 r5 0 r8
xs6 r5 r6 0 r8
xs7 r6 r7 0 r8
xu1 r7 u1 0 rhigh w=4u l=7.05u m=1 b=0
xu2 u1 u2 0 rhigh w=4u l=7.05u m=1 b=0
xu3 u2 u3 0 rhigh w=4u l=7.05u m=1 b=0
xu4 u3 u4 0 rhigh w=4u l=7.05u m=1 b=0
xu5 u4 u5 0 rhigh w=4u l=7.05u m=1 b=0
xu6 u5 u6 0 rhigh w=4u l=7.05u m=1 b=0
xuh u6 0 0 rhigh w=4u l=3.525u m=1 b=0
.save i(vrs) v(rs)
.control
tran 20n $&tstop
meas tran ib find i(vrs) at=$&tmeas
meas tran ib5 find i(vrs) at=$&tchk
meas tran vr find v(rs) at=$&tmeas
let ibranch_ua = 1e6*ib
let vr_mv = 1e3*vr
let x16 = vr*4*80.5/(62.5*vrefv)
if abs(ib/ib5 - 1) < 1e-4
  echo "ibranch_ua = $&ibranch_ua"
  echo "vr_mv = $&vr_mv"
  echo "x16 = $&x16"
else
  echo "core_loop: not settled; no figures"
end
.endc
.end
