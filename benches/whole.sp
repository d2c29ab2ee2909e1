* whole: the whole circuit on transistors. Power-up from a 1 us ramp, en at 1.08 V, calibration,
* sleep (VREF to 0 V, clock stopped), supply stepped to 1.08 V and 1.32 V at the held code.
* benches/whole.tcl includes it after the top level and one of the two gannet_sar subcircuits
* (kit cells, or d_cosim), and sets vdip and tdip (a supply dip, below), tlate (sleep entry so
* much later) and upto, how far the run goes:
*   upto = 0  to 0.2 us after done (the run with the logic on kit-cell transistors, the
*             power-up and brown-out cases): echoes t_done_us, strobes (up to done),
*             t_strobe4_us, code, kick_pct, kick_lsb and kick_peak_pct (the outputs' move at
*             cal_en's fall), rcal_ohm; writes done.dat and state.dat (t_done_us, code, strobes, t_strobe4_us)
*   upto = 1  to just after the sleep reading (a mismatch sample, logic through d_cosim): also
*             echoes iq_ua and writes sleep.dat
*   upto = 2  the whole run (logic through d_cosim at a corner): also writes line.dat, and wave.dat
*             and wave_ref.dat, the power-up waveforms on the run's 20 ns grid and the times of the
*             stimulus, from which scripts/curves.tcl draws the datasheet's timing diagram
* Every run also writes isup_done.dat, the supply current 0.1 us after done, for the logic's
* share of the quiescent current (scripts/whole_post.tcl). scripts/whole_post.tcl and
* scripts/bridge_post.tcl work from these files. The at-done figures are read 0.1 us after done
* rises; the kit-transistor run stops there, so the sleep and supply-step figures come from the
* d_cosim run, whose analog cells are the same transistors (design notes 51).
.param tramp=1u
.param tref='tramp*1.08/vdd'
* sleep entry and the readings after it, tlate later where a restart makes done late (whole.tcl)
.param tq='tref+tlate'
.param tsleep='tq+80u' tslp_m='tq+93u' tlo_m='tq+106u' thi_m='tq+119u' tstop='tq+120u'
.param tclk='1/fclk'
.csparam tref='tref'
.csparam tsleep='tsleep'
.csparam tslp_m='tslp_m'
.csparam tlo_m='tlo_m'
.csparam thi_m='thi_m'
.csparam tstop='tstop'
.csparam vsupply='vdd'
.csparam vrefv='vref'
.param nclk='floor((tsleep-tref-1u)*fclk)'
* supply: ramp, then held, with a dip to vdip for 3 us from tdip (whole.tcl sets both; vdip = vdd
* leaves the supply flat, the brown-out case dips it); after sleep stepped to 1.08 V and 1.32 V
* (a stiff supply: a series resistor on vdd stops the run at clock edges, 'trouble with node vdd')
vsup vdd 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+0.2u} {vdip} {tdip+3.2u} {vdip} {tdip+3.4u} {vdd}
+ {tq+94u} {vdd} {tq+96u} 1.08 {tq+107u} 1.08 {tq+109u} 1.32 {tstop} 1.32)
* en rises as the supply passes 1.08 V and follows it; logic inputs through 1 kOhm, 10 ns edges
ven ens 0 pwl(0 0 {tref} 0 {tref+10n} {vdd} {tdip} {vdd} {tdip+0.2u} {vdip} {tdip+3.2u} {vdip} {tdip+3.4u} {vdd}
+ {tq+94u} {vdd} {tq+96u} 1.08 {tq+107u} 1.08 {tq+109u} 1.32 {tstop} 1.32)
ren ens en 1k
cen en 0 20f
vclk clks 0 pulse(0 {vdd} {tref+1u} 10n 10n {tclk/2-10n} {tclk} {nclk})
rclk clks clk 1k
cclk clk 0 20f
vovr ovrs 0 0
rovr ovrs ovr_en 1k
rt0 ovrs t0 1k
rt1 ovrs t1 1k
rt2 ovrs t2 1k
rt3 ovrs t3 1k
rt4 ovrs t4 1k
* VREF through 10 kOhm; falls to 0 V at sleep entry
vref vrs 0 pwl(0 {vref} {tsleep} {vref} {tsleep+1u} 0)
rvref vrs vref 10k
xdut vdd 0 en clk vref ovr_en t0 t1 t2 t3 t4 k0 k1 k2 k3 s0 s1 code0 code1 code2 code3 code4 done gannet_bias
* outputs held at 0.6 V with 1 pF of wiring
ck0 k0 0 1p
ck1 k1 0 1p
ck2 k2 0 1p
ck3 k3 0 1p
cs0 s0 0 1p
cs1 s1 0 1p
vk0 k0 0 0.6
vk1 k1 0 0.6
vk2 k2 0 0.6
vk3 k3 0 0.6
vs0 s0 0 0.6
vs1 s1 0 0.6
* each output's current through a 20 ns filter, for the kick figure: benches/outfilter.inc, which
* whole.tcl includes with the deck's settings
* code and done each load a kit buffer input (bench supply, not counted in iq)
vddl vddl 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+0.2u} {vdip} {tdip+3.2u} {vdip} {tdip+3.4u} {vdd}
+ {tq+94u} {vdd} {tq+96u} 1.08 {tq+107u} 1.08 {tq+109u} 1.32 {tstop} 1.32)
xb0 nb0 code0 vddl 0 sg13g2_buf_1
xb1 nb1 code1 vddl 0 sg13g2_buf_1
xb2 nb2 code2 vddl 0 sg13g2_buf_1
xb3 nb3 code3 vddl 0 sg13g2_buf_1
xb4 nb4 code4 vddl 0 sg13g2_buf_1
xbd nbd done vddl 0 sg13g2_buf_1
* replica of rcal's unit, mismatch off: R_cal = 161 R_unit
xru ru 0 0 rhigh w=4u l=7.05u m=1 b=0 mm_ok=0
vru ru 0 5m
.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd) v(en) v(xdut.ok) v(xdut.xan.vc)
+ i(vk0) i(vk1) i(vk2) i(vk3) i(vs0) i(vs1) i(vsup) i(vru)
* for the timing diagram only
.save v(clk) v(vref) v(xdut.strobe) v(xdut.cal_en)
* The logic on kit stdcells needs a tight charge tolerance (a cell node's charge swing is about
* 1 fC: at the default 1e-14 C, steps where a latch flips are accepted wrongly): whole.tcl adds
* chgtol=1e-15 to the run with the logic on kit-cell transistors (1e-16 gave the same code, done
* time and outputs at every corner in 1.6 times the CPU time, design notes 63). The d_cosim runs
* keep the default: their only kit cells
* are the crossings' buffers, and the same deck gave the same figures to 7 digits with either, in
* half the time (design notes 52); reltol 1e-3 gives wrong logic. trtol=1 (default 7): at
* slow_cold the run stopped 3-4 ns into a falling clock edge ('timestep too small', node en);
* the tighter truncation-error control steps into the edge in smaller steps, and the run time
* does not grow (design notes, Simulation and measurement).
* klu: the KLU solver gives the same figures to the printed digits and halves the slow_cold run
* (13 min in place of 24 with three corners at once).
.options method=gear reltol=1e-4 trtol=1 klu
.control
let vh = vsupply/2
* how far the run goes (upto, above); the kit-transistor run pauses when done rises
let tend = tstop
if upto = 1
  let tend = tslp_m + 0.2u
end
if upto = 0
  let tend = tsleep
  stop when v(done) > $&vh
end
* uic: the supply starts at 0 V, so the run starts from every node at 0 V; the unpowered
* circuit's DC operating point (all but VREF at 0 V) once took ngspice's transient fallback after
* its three DC methods failed (design notes 62). Step limit tmaxs, which whole.tcl sets: 100 ns
* for the d_cosim runs: at the edges the truncation error sets the steps; between them, where the
* circuit rests, the 20 ns default limit only added steps (15 % of the d_cosim deck's CPU time,
* every output the same to 6 digits, design notes 63); 20 ns for the run with the logic on
* kit-cell transistors, which with 100 ns stopped at done's clock edge at slow_cold ('timestep
* too small', design notes 67)
tran 20n $&tend 0 $&tmaxs uic
meas tran tdone when v(done)=$&vh rise=1
let t_done_us = (tdone - tref)*1e6
echo "t_done_us = $&t_done_us"
* the strobes up to done (5 in a search; a restart adds the ones before it) and the 4th one's time
let stb = v(xdut.strobe) gt vh
let nst = length(stb)
let strobes = mean(stb[1,nst-1] gt stb[0,nst-2])*(nst-1)
echo "strobes = $&strobes"
meas tran tstb4 when v(xdut.strobe)=$&vh rise=4
let t_strobe4_us = (tstb4 - tref)*1e6
echo "t_strobe4_us = $&t_strobe4_us"
let tdone_m = tdone + 0.1u
if tdone_m > tsleep - 1u
  echo "whole: done rose less than 1.1 us before sleep entry; no figures written"
  quit 1
end
if upto = 0
* on to 0.2 us after done, then stop
  delete all
  let tdone_end = tdone + 0.2u
  stop when time > $&tdone_end
  resume
end
meas tran c0 find v(code0) at=$&tdone_m
meas tran c1 find v(code1) at=$&tdone_m
meas tran c2 find v(code2) at=$&tdone_m
meas tran c3 find v(code3) at=$&tdone_m
meas tran c4 find v(code4) at=$&tdone_m
let code = (c0 gt vh) + 2*(c1 gt vh) + 4*(c2 gt vh) + 8*(c3 gt vh) + 16*(c4 gt vh)
echo "code = $&code"
* the cal_en edge after the search (design notes 56): each output's largest move over the 2 us
* after cal_en falls, against its value 20 ns before it, read through the 20 ns filters; the worst,
* in % and in LSB at the held code (1 LSB = 1/(46.5 + code) of the current: the trim's step over
* R0 (0.75 + 0.5 code/31)); and the largest unfiltered move, kick_peak_pct
meas tran tcal when v(xdut.cal_en)=$&vh fall=last
let tkb = tcal - 20n
let tka = tcal + 2u
if tka > tdone_m
  echo "whole: cal_en fell less than 2 us before the at-done reading; no kick figure"
  quit 1
end
let kick_peak_pct = 0
let kick_pct = 0
foreach o k0 k1 k2 k3 s0 s1
  meas tran kb_$o find i(v$o) at=$&tkb
  meas tran kx_$o max i(v$o) from=$&tcal to=$&tka
  meas tran kn_$o min i(v$o) from=$&tcal to=$&tka
  meas tran fb_$o find v(f_$o) at=$&tkb
  meas tran fx_$o max v(f_$o) from=$&tcal to=$&tka
  meas tran fn_$o min v(f_$o) from=$&tcal to=$&tka
  let km = 100*abs(kx_$o - kb_$o)/abs(kb_$o)
  let kmn = 100*abs(kn_$o - kb_$o)/abs(kb_$o)
  if kmn > km
    let km = kmn
  end
  if km > kick_peak_pct
    let kick_peak_pct = km
  end
  let km = 100*abs(fx_$o - fb_$o)/abs(fb_$o)
  let kmn = 100*abs(fn_$o - fb_$o)/abs(fb_$o)
  if kmn > km
    let km = kmn
  end
  if km > kick_pct
    let kick_pct = km
  end
end
let kick_lsb = kick_pct*(46.5 + code)/100
echo "kick_pct = $&kick_pct"
echo "kick_lsb = $&kick_lsb"
echo "kick_peak_pct = $&kick_peak_pct"
meas tran rut find i(vru) at=$&tdone_m
let rcal_ohm = 161*(-5m/rut)
* the outputs are 3.97/4 of the copy (two cells' current into R_cal); the target is the copy's
* VREF/R_cal, and the 3.97/4 centres the search's one-sided error (architecture, Budgets)
let itarget = vrefv/rcal_ohm
echo "rcal_ohm = $&rcal_ohm"
* outputs at done (VREF valid), in sleep, and at 1.08 V and 1.32 V
meas tran d_k0 find i(vk0) at=$&tdone_m
meas tran d_k1 find i(vk1) at=$&tdone_m
meas tran d_k2 find i(vk2) at=$&tdone_m
meas tran d_k3 find i(vk3) at=$&tdone_m
meas tran d_s0 find i(vs0) at=$&tdone_m
meas tran d_s1 find i(vs1) at=$&tdone_m
* supply current 0.1 us after done (clock high, logic settled): the two runs differ there by the
* logic's own current (kit cells) against the d_cosim run's crossing buffers
meas tran isup_d find i(vsup) at=$&tdone_m
if upto > 0
  meas tran z_k0 find i(vk0) at=$&tslp_m
  meas tran z_k1 find i(vk1) at=$&tslp_m
  meas tran z_k2 find i(vk2) at=$&tslp_m
  meas tran z_k3 find i(vk3) at=$&tslp_m
  meas tran z_s0 find i(vs0) at=$&tslp_m
  meas tran z_s1 find i(vs1) at=$&tslp_m
  meas tran isup find i(vsup) at=$&tslp_m
* quiescent after calibration, excluding outputs: supply less the two PMOS sources
  let iq_ua = (-isup - z_s0 - z_s1)*1e6
  echo "iq_ua = $&iq_ua"
end
if upto > 1
  meas tran l_k0 find i(vk0) at=$&tlo_m
  meas tran l_k1 find i(vk1) at=$&tlo_m
  meas tran l_k2 find i(vk2) at=$&tlo_m
  meas tran l_k3 find i(vk3) at=$&tlo_m
  meas tran l_s0 find i(vs0) at=$&tlo_m
  meas tran l_s1 find i(vs1) at=$&tlo_m
  meas tran h_k0 find i(vk0) at=$&thi_m
  meas tran h_k1 find i(vk1) at=$&thi_m
  meas tran h_k2 find i(vk2) at=$&thi_m
  meas tran h_k3 find i(vk3) at=$&thi_m
  meas tran h_s0 find i(vs0) at=$&thi_m
  meas tran h_s1 find i(vs1) at=$&thi_m
end
* one-row files for the post-processing: sinks sign-flipped so every output is positive;
* idx is the new plot's scale, which wrdata writes first by itself (so it is not listed)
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
let t_done_us = tran1.t_done_us
let code = tran1.code
let strobes = tran1.strobes
let t_strobe4_us = tran1.t_strobe4_us
wrdata state.dat t_done_us code strobes t_strobe4_us
let isup_ua = -tran1.isup_d*1e6
wrdata isup_done.dat isup_ua
if const.upto > 0
  let isnk0 = -tran1.z_k0
  let isnk1 = -tran1.z_k1
  let isnk2 = -tran1.z_k2
  let isnk3 = -tran1.z_k3
  let isrc0 = tran1.z_s0
  let isrc1 = tran1.z_s1
  wrdata sleep.dat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 itarget
end
if const.upto > 1
  let lo_isnk0 = -tran1.l_k0
  let lo_isnk1 = -tran1.l_k1
  let lo_isnk2 = -tran1.l_k2
  let lo_isnk3 = -tran1.l_k3
  let lo_isrc0 = tran1.l_s0
  let lo_isrc1 = tran1.l_s1
  let hi_isnk0 = -tran1.h_k0
  let hi_isnk1 = -tran1.h_k1
  let hi_isnk2 = -tran1.h_k2
  let hi_isnk3 = -tran1.h_k3
  let hi_isrc0 = tran1.h_s0
  let hi_isrc1 = tran1.h_s1
  wrdata line.dat lo_isnk0 lo_isnk1 lo_isnk2 lo_isnk3 lo_isrc0 lo_isrc1 hi_isnk0 hi_isnk1 hi_isnk2 hi_isnk3 hi_isrc0 hi_isrc1
* the timing diagram's waveforms, linearized to the 20 ns step of the tran (about 1.4 MB, in the
* run's folder only), and the stimulus: the time the supply passes 1.08 V, the time VREF starts to
* fall (sleep entry; the clock has stopped before it) and the corner's supply
  let tref = const.tref
  let tsleep = const.tsleep
  let vsupply = const.vsupply
  wrdata wave_ref.dat tref tsleep vsupply
  setplot tran1
  linearize v(vdd) v(en) v(vref) v(xdut.ok) v(clk) v(xdut.strobe) v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(xdut.cal_en)
  wrdata wave.dat v(vdd) v(en) v(vref) v(xdut.ok) v(clk) v(xdut.strobe) v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(xdut.cal_en)
end
.endc
.end
