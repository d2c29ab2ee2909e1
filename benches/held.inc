* held: core, start-up, trim, mirror bank and rcal at a held trim code, for the benches that
* judge the outputs at the code calibration picks at the corner (compliance, match, drift).
* The supply is constant at {vdd}; en high through 1 kOhm; the trim bits t0..t4 each
* come through 1 kOhm from a source at b0..b4 times vdd. Outputs held at 0.6 V by vk0..vk3
* (sinks: they draw from vk*) and vs0, vs1 (sources); their currents are the outputs.
* The .control section below is the trim search with the SAR's rule: for bit 4 down to 0, set
* the bit, restart and settle, read v(ical) at the end; too much current (v(ical) > vref) keeps
* the bit, else it is cleared. It leaves the final code applied and prints code. Each step must
* end settled (v(ical) still within 0.5 mV over its last 5 us, a tenth of an LSB); the vector
* settled (const plot) says so, and the benches print no figure without it.
.param b0=0 b1=0 b2=0 b3=0 b4=0
* Sink holding voltage: 0.6 V throughout unless a bench moves the ramp parameters (0.6 V up to
* tk0, down to vklo by tk1, held to tk2, up to vkhi by tk3; the defaults lie past every run's end).
.param tk0=1 tk1=2 tk2=3 tk3=4 vklo=0.6 vkhi=0.6
.param tsrch=20u
.csparam vrefv='vref'
.csparam vddv='vdd'
.csparam tsrch='tsrch'
.csparam tsrchm='tsrch-0.2u'
.csparam tsrchc='tsrch-5u'
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
xcore vdd 0 en pb nb nc rs inj core
xsu vdd 0 en pb nb inj ok startup
xtrim vdd 0 rs t0 t1 t2 t3 t4 trim
vb0 b0s 0 {b0*vdd}
rb0 b0s t0 1k
vb1 b1s 0 {b1*vdd}
rb1 b1s t1 1k
vb2 b2s 0 {b2*vdd}
rb2 b2s t2 1k
vb3 b3s 0 {b3*vdd}
rb3 b3s t3 1k
vb4 b4s 0 {b4*vdd}
rb4 b4s t4 1k
xmir vdd 0 en pb ical s0 s1 k0 k1 k2 k3 mirrors
* estimated wires between the cells, as in the top level
xwpb pb 0 cparasitic c=250f
xwnb nb 0 cparasitic c=30f
xwical ical 0 cparasitic c=30f
xrc ical 0 rcal
vk0 k0 0 pwl(0 0.6 {tk0} 0.6 {tk1} {vklo} {tk2} {vklo} {tk3} {vkhi})
vk1 k1 0 pwl(0 0.6 {tk0} 0.6 {tk1} {vklo} {tk2} {vklo} {tk3} {vkhi})
vk2 k2 0 pwl(0 0.6 {tk0} 0.6 {tk1} {vklo} {tk2} {vklo} {tk3} {vkhi})
vk3 k3 0 pwl(0 0.6 {tk0} 0.6 {tk1} {vklo} {tk2} {vklo} {tk3} {vkhi})
vs0 s0 0 0.6
vs1 s1 0 0.6
.save v(ical) v(k0) i(vk0) i(vk1) i(vk2) i(vk3) i(vs0) i(vs1)
* Every operating point here starts with gmin stepping (noopiter): the plain Newton iteration
* that ngspice tries first converged at none of the 540 operating points of the 90 match runs
* in a sign-off run, and spent its 100 iterations on each before the gmin stepping that found
* the point (design notes 63)
.options noopiter
.control
option noinit
* trim search: each step restarts from the operating point at full supply and settles in tsrch;
* the code and the bit weight live in the const plot, seen from every run's plot. Each bit is
* set on its source by alter, which needs no re-parse of the deck, and on its parameter too, so
* that the code holds across a bench's own reset after the search. From its operating
* point the held circuit rests, so a 1 us step limit serves: the 50 ns default limit took twice
* the CPU time for the same v(ical) to 6 digits (design notes 63)
setplot const
let code = 0
let w = 32
let settled = 1
foreach b 4 3 2 1 0
  let w = w/2
  alterparam b$b = 1
  alter vb$b dc = $&vddv
  tran 50n $&tsrch 0 1u
  meas tran vc find v(ical) at=$&tsrchm
  meas tran vc5 find v(ical) at=$&tsrchc
  let dvc_mv = (vc - vc5)*1e3
  if abs(dvc_mv) > 0.5
    let settled = 0
  end
  if vc > vrefv
    let code = code + w
  else
    alterparam b$b = 0
    alter vb$b dc = 0
  end
  echo "search bit $b: v(ical) $&vc V (moved $&dvc_mv mV in the last 5 us), code $&code"
end
* the sources and parameters now hold the code; a bench's next analysis starts from its own
* operating point
if settled
  echo "code = $&code"
else
  echo "trim search: v(ical) had not settled; no code"
end
.endc
