* supmon: the supply monitor on a slow ramp. Core, start-up, cbias and trim (code 16) make pc as in the
* top level; en and cal_en follow the supply through 1 kOhm, VREF ({vref}) through 10 kOhm from
* the start. The supply ramps to {vdd} in 200 us; ok must rise once the supply passes vref x 33/13
* (1.015 V at VREF 0.4 V), or not before the ramp's end where that is lower. Then cal_en falls and the monitor
* must draw nothing. supmon has its own supply source (same ramp) so its current is read apart.
*   vth_v    supply at ok rising (the monitor's threshold; core running long before)
*   ion_ua   monitor current with cal_en high at full supply
*   ioff_na  monitor current after cal_en fell
.param tfast=50u tramp=450u vslow=0.9
.param tcal='tramp+20u' tstop='tramp+40u'
.csparam tramp='tramp'
.csparam tonm='tramp+15u'
.csparam toffm='tstop-1u'
.csparam tstop='tstop'
.csparam vh='vdd/2'
vsup vs 0 pwl(0 0 {tfast} {vslow} {tramp} {vdd})
rsup vs vdd 1
cdec vdd 0 10p
vsm vdm 0 pwl(0 0 {tfast} {vslow} {tramp} {vdd})
ren vs en 1k
vce ces 0 pwl(0 0 {tfast} {vslow} {tramp} {vdd} {tcal} {vdd} {tcal+10n} 0)
rce ces ce 1k
vrf vrs 0 {vref}
rrf vrs vref 10k
xcore vdd 0 en pb nb nc rs inj core
xsu vdd 0 en pb nb inj okc startup
xtrim vdd 0 rs 0 0 0 0 t4 trim
rt4 vs t4 1k
xwpb pb 0 cparasitic c=250f
xwnb nb 0 cparasitic c=30f
* the calibration bias line pc on the bench's main supply, so that i(vsm) is the monitor's own
xcb vdd 0 nb pc cbias
xsm vdm 0 ce pc vref okc ok supmon
* ok loads a kit flop's D input in the logic: a buffer input here
xbl nbl ok vdd 0 sg13g2_buf_1
.save v(vdd) v(ok) v(okc) i(vsm)
.options method=gear reltol=1e-4 chgtol=1e-16
.control
* step limit 200 ns: the ramp moves the supply 1 mV a microsecond, and ok's rise is stepped by
* the truncation error; the 50 ns default took 2.6 to 3 times the CPU time for a threshold within
* 3 uV (design notes 63)
tran 50n $&tstop 0 200n
meas tran tok when v(ok)=$&vh rise=1
meas tran vth_v find v(vdd) at=$&tok
meas tran ion find i(vsm) at=$&tonm
meas tran ioff find i(vsm) at=$&toffm
meas tran okend find v(ok) at=$&toffm
let ion_ua = -ion*1e6
let ioff_na = -ioff*1e9
echo "vth_v = $&vth_v"
echo "ion_ua = $&ion_ua"
echo "ioff_na = $&ioff_na"
if okend > 0.1
  echo "supmon: ok did not fall with cal_en; no figures"
  quit 1
end
.endc
.end
