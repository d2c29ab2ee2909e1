* por: power-up with en tied to the supply, the logic on kit-cell transistors. The supply ramps
* from 0 to its value in 1 us with en tied to it through 1 kOhm from the start, VREF and the
* clock valid from the ramp's end (the datasheet allows en to be tied to the supply). The logic's
* flops power up in whatever state their transistors' mismatch leaves, so only a reset that the
* circuit itself holds through the ramp puts them where a search starts; with the logic through
* d_cosim the simulator's first edge would do it. Every output is held through 10 kOhm with
* 1 pF at its pin, the sinks at 0.35, 0.8, 0.6 and 0.6 V (both ends of the compliance range),
* the sources at 0.6 V; code and done each load a kit buffer input.
* Run by benches/whole.tcl: bench por to 0.2 us after done, or to 110 us after the supply passes
* 1.08 V where done does not rise; bench por_state (state = 1, which whole.tcl sets) only to 5 us
* after the supply passes 1.08 V, where the logic, its power-on reset released, waits for its
* synchroniser in its reset state: it echoes state_misses, how many of code = 16, done = 0, cal_en
* = 1 and por_n = 1 do not hold there (por_n released, the logic in its wait), code_5us, done_5us,
* cal_en_5us and por_n_5us, and t_por_us, when por_n last rose. That costs a few clock edges of
* the logic on transistors where the run to done costs some seventy. Echoes t_done_us (done's
* first rise through half the supply, from the supply passing 1.08 V: negative where done rises
* with the supply itself, before any search), strobes (up to done), code, and writes done.dat: the
* six outputs 0.1 us after done, or 20 us after the supply passes 1.08 V where done rose before
* that (the start-up limit: the core is up by then), and the target VREF / R_cal. Where done does
* not rise it echoes t_done_us as the run's length, a lower bound, and writes no done.dat (there
* is no reading at done).
.param tramp=1u
.param tref='tramp*1.08/vdd'
.param tmax='tref+110u'
.param tclk='1/fclk'
.csparam tref='tref'
.csparam tmax='tmax'
.csparam vsupply='vdd'
.csparam vrefv='vref'
.csparam tstate='tref+5u'
vsup vdd 0 pwl(0 0 {tramp} {vdd})
* en tied to the supply through 1 kOhm
ren vdd en 1k
cen en 0 20f
* clock from the ramp's end, 10 ns edges through 1 kOhm
vclk clks 0 pulse(0 {vdd} {tramp} 10n 10n {tclk/2-10n} {tclk})
rclk clks clk 1k
cclk clk 0 20f
rovr 0 ovr_en 1k
rt0 0 t0 1k
rt1 0 t1 1k
rt2 0 t2 1k
rt3 0 t3 1k
rt4 0 t4 1k
vref vrs 0 {vref}
rvref vrs vref 10k
xdut vdd 0 en clk vref ovr_en t0 t1 t2 t3 t4 k0 k1 k2 k3 s0 s1 code0 code1 code2 code3 code4 done gannet_bias
* outputs: 1 pF at each pin, held through 10 kOhm
ck0 k0 0 1p
ck1 k1 0 1p
ck2 k2 0 1p
ck3 k3 0 1p
cs0 s0 0 1p
cs1 s1 0 1p
rk0 k0 hk0 10k
rk1 k1 hk1 10k
rk2 k2 hk2 10k
rk3 k3 hk3 10k
rs0 s0 hs0 10k
rs1 s1 hs1 10k
vk0 hk0 0 0.35
vk1 hk1 0 0.8
vk2 hk2 0 0.6
vk3 hk3 0 0.6
vs0 hs0 0 0.6
vs1 hs1 0 0.6
vddl vddl 0 pwl(0 0 {tramp} {vdd})
xb0 nb0 code0 vddl 0 sg13g2_buf_1
xb1 nb1 code1 vddl 0 sg13g2_buf_1
xb2 nb2 code2 vddl 0 sg13g2_buf_1
xb3 nb3 code3 vddl 0 sg13g2_buf_1
xb4 nb4 code4 vddl 0 sg13g2_buf_1
xbd nbd done vddl 0 sg13g2_buf_1
* replica of rcal's unit, mismatch off: R_cal = 161 R_unit
xru ru 0 0 rhigh w=4u l=7.05u m=1 b=0 mm_ok=0
vru ru 0 5m
.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd) v(xdut.strobe)
+ v(xdut.cal_en) v(xdut.por_n) i(vk0) i(vk1) i(vk2) i(vk3) i(vs0) i(vs1) i(vru)
* as the whole deck with the logic on kit-cell transistors (benches/whole.sp): whole.tcl adds
* chgtol=1e-15 for the kit cells. The step limit is 20 ns, not the whole deck's 100 ns: with
* 100 ns, 5 of the 8 mismatch samples stopped at a clock edge 63 or 69 us into the run
* ('timestep too small', node en or clk); 20 ns ran them through (design notes 66)
.options method=gear reltol=1e-4 trtol=1 klu
.control
let vh = vsupply/2
if state = 1
* the logic's state 5 us after the supply passes 1.08 V, then stop
  stop when time > $&tstate
  tran 20n $&tmax 0 20n uic
  meas tran s_c0 find v(code0) at=$&tstate
  meas tran s_c1 find v(code1) at=$&tstate
  meas tran s_c2 find v(code2) at=$&tstate
  meas tran s_c3 find v(code3) at=$&tstate
  meas tran s_c4 find v(code4) at=$&tstate
  meas tran s_done find v(done) at=$&tstate
  meas tran s_cal find v(xdut.cal_en) at=$&tstate
  meas tran s_por find v(xdut.por_n) at=$&tstate
  let code_5us = (s_c0 gt vh) + 2*(s_c1 gt vh) + 4*(s_c2 gt vh) + 8*(s_c3 gt vh) + 16*(s_c4 gt vh)
  let done_5us = s_done gt vh
  let cal_en_5us = s_cal gt vh
  let por_n_5us = s_por gt vh
  let state_misses = (code_5us ne 16) + done_5us + (1 - cal_en_5us) + (1 - por_n_5us)
* when por_n last rose through half the supply, from the supply passing 1.08 V: the analog
* figure beside the count, which the cells' mismatch moves
  meas tran t_rel when v(xdut.por_n)=$&vh cross=last
  let t_por_us = (t_rel - tref)*1e6
  echo "t_por_us = $&t_por_us"
  echo "code_5us = $&code_5us"
  echo "done_5us = $&done_5us"
  echo "cal_en_5us = $&cal_en_5us"
  echo "por_n_5us = $&por_n_5us"
  echo "state_misses = $&state_misses"
  quit 0
end
let tread_min = tref + 20u
* first to 20 us after the supply passes 1.08 V (the start-up limit; a search is far from done)
stop when time > $&tread_min
tran 20n $&tmax 0 20n uic
meas tran done_a find v(done) at=$&tread_min
let tdone = -1
if done_a > vh
* done is already high: it rose before any search could end; its first rise through half the
* supply is the done time (negative where it rose with the supply), the reading at 20 us
  meas tran tdone when v(done)=$&vh rise=1
  let tdone_m = tread_min
  let tnow = tread_min
else
* on to done, or to the run's end
  delete all
  stop when v(done) > $&vh
  resume
  let tnow = time[length(time) - 1]
  if tnow > tmax - 1n
* done never rose: the run's length is a lower bound of the done time, and nothing is read
    let t_done_us = (tmax - tref)*1e6
    echo "por: done did not rise within $&t_done_us us of the supply passing 1.08 V"
    echo "t_done_us = $&t_done_us"
    quit 0
  end
  meas tran tdone when v(done)=$&vh rise=1
  let tdone_m = tdone + 0.1u
end
if tdone < 0
  echo "por: no done time measured (the run stopped at $&tnow s)"
  quit 1
end
let t_done_us = (tdone - tref)*1e6
echo "t_done_us = $&t_done_us"
delete all
let tdone_end = tdone_m + 0.1u
stop when time > $&tdone_end
resume
let stb = v(xdut.strobe) gt vh
let nst = length(stb)
let strobes = mean(stb[1,nst-1] gt stb[0,nst-2])*(nst-1)
echo "strobes = $&strobes"
meas tran c0 find v(code0) at=$&tdone_m
meas tran c1 find v(code1) at=$&tdone_m
meas tran c2 find v(code2) at=$&tdone_m
meas tran c3 find v(code3) at=$&tdone_m
meas tran c4 find v(code4) at=$&tdone_m
let code = (c0 gt vh) + 2*(c1 gt vh) + 4*(c2 gt vh) + 8*(c3 gt vh) + 16*(c4 gt vh)
echo "code = $&code"
meas tran rut find i(vru) at=$&tdone_m
let rcal_ohm = 161*(-5m/rut)
let itarget = vrefv/rcal_ohm
echo "rcal_ohm = $&rcal_ohm"
meas tran d_k0 find i(vk0) at=$&tdone_m
meas tran d_k1 find i(vk1) at=$&tdone_m
meas tran d_k2 find i(vk2) at=$&tdone_m
meas tran d_k3 find i(vk3) at=$&tdone_m
meas tran d_s0 find i(vs0) at=$&tdone_m
meas tran d_s1 find i(vs1) at=$&tdone_m
setplot new
let idx = 0
let isnk0 = -tran1.d_k0
let isnk1 = -tran1.d_k1
let isnk2 = -tran1.d_k2
let isnk3 = -tran1.d_k3
let isrc0 = tran1.d_s0
let isrc1 = tran1.d_s1
let itarget = tran1.itarget
set wr_singlescale
set wr_vecnames
wrdata done.dat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 itarget
.endc
.end
