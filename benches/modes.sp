* modes: the whole circuit at its mode changes (design review DR-9; second review, case 2), run
* with the logic through d_cosim by benches/whole.tcl. One run, four cases, times from t_ref:
*   A  VREF absent (0 V) at en rising: the search runs against 0 V (read at 75 us)
*   B  en cycled with VREF valid: a normal calibration (read at 153 us)
*   C  sleep (VREF 0 V, clock stopped), then VREF and clock back and en pulsed low: calibrates
*      again (done read in the pulse at 162 us, code and done at 238 us)
*   D  en cycled, ovr_en raised mid-search at 276 us with trim_ovr = 7, left at 286 us; read
*      just before and 0.2 us after each edge, and at 321 us, after a search would have ended
* Writes modes.dat: the code and done levels of each reading (volts) and trim_ovr; the figures
* come from scripts/modes_post.tcl.
.param tramp=1u
.param tref='tramp*1.08/vdd'
.param tclk='1/fclk'
.param ta='tref+75u' tb='tref+153u' tc_lo='tref+162u' tc='tref+238u'
.param tovr='tref+276u' tleft='tref+286u' tlate='tref+321u' tstop='tref+322u'
.csparam vsupply='vdd'
.csparam ta='ta'
.csparam tb='tb'
.csparam tc_lo='tc_lo'
.csparam tc='tc'
.csparam tovr='tovr'
.csparam tleft='tleft'
.csparam tlate='tlate'
.csparam tstop='tstop'
vsup vdd 0 pwl(0 0 {tramp} {vdd})
* en: high at t_ref; low 2 us at 76, 161 and 239 us; 10 ns edges through 1 kOhm
ven ens 0 pwl(0 0 {tref} 0 {tref+10n} {vdd}
+ {tref+76u} {vdd} {tref+76.01u} 0 {tref+78u} 0 {tref+78.01u} {vdd}
+ {tref+161u} {vdd} {tref+161.01u} 0 {tref+163u} 0 {tref+163.01u} {vdd}
+ {tref+239u} {vdd} {tref+239.01u} 0 {tref+241u} 0 {tref+241.01u} {vdd})
ren ens en 1k
cen en 0 20f
* clock: running until sleep at 154 us, back at 160 us (two pulse trains in series)
vclka clks clkm pulse(0 {vdd} {tref+1u} 10n 10n {tclk/2-10n} {tclk} 76)
vclkb clkm 0 pulse(0 {vdd} {tref+160u} 10n 10n {tclk/2-10n} {tclk} 81)
rclk clks clk 1k
cclk clk 0 20f
* ovr_en high from 276 to 286 us; trim_ovr = 7 throughout
vovr ovrs 0 pwl(0 0 {tovr} 0 {tovr+10n} {vdd} {tleft} {vdd} {tleft+10n} 0)
rovr ovrs ovr_en 1k
vt1 t1s 0 pwl(0 0 {tramp} {vdd})
rt0 t1s t0 1k
rt1 t1s t1 1k
rt2 t1s t2 1k
rt3 0 t3 1k
rt4 0 t4 1k
* VREF through 10 kOhm: 0 V in case A, valid from 76 us, off in sleep (154-160 us), then valid
vref vrs 0 pwl(0 0 {tref+76u} 0 {tref+77u} {vref} {tref+154u} {vref} {tref+155u} 0
+ {tref+159u} 0 {tref+160u} {vref})
rvref vrs vref 10k
xdut vdd 0 en clk vref ovr_en t0 t1 t2 t3 t4 k0 k1 k2 k3 s0 s1 code0 code1 code2 code3 code4 done gannet_bias
* outputs held at 0.6 V with 1 pF of wiring; code and done each load a kit buffer input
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
vddl vddl 0 pwl(0 0 {tramp} {vdd})
xb0 nb0 code0 vddl 0 sg13g2_buf_1
xb1 nb1 code1 vddl 0 sg13g2_buf_1
xb2 nb2 code2 vddl 0 sg13g2_buf_1
xb3 nb3 code3 vddl 0 sg13g2_buf_1
xb4 nb4 code4 vddl 0 sg13g2_buf_1
xbd nbd done vddl 0 sg13g2_buf_1
.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd) v(en) v(ovr_en) v(xdut.cal_en)
* the default chgtol: through d_cosim the only kit cells are the crossings' buffers (design notes 52)
.options method=gear reltol=1e-4 trtol=1 klu
.control
* step limit 100 ns, as in benches/whole.sp: between the edges the circuit rests (design notes 63)
tran 20n $&tstop 0 100n
* each reading: the five code bits and done, in volts
let tr = ta
meas tran a_c0 find v(code0) at=$&tr
meas tran a_c1 find v(code1) at=$&tr
meas tran a_c2 find v(code2) at=$&tr
meas tran a_c3 find v(code3) at=$&tr
meas tran a_c4 find v(code4) at=$&tr
meas tran a_done find v(done) at=$&tr
let tr = tb
meas tran b_c0 find v(code0) at=$&tr
meas tran b_c1 find v(code1) at=$&tr
meas tran b_c2 find v(code2) at=$&tr
meas tran b_c3 find v(code3) at=$&tr
meas tran b_c4 find v(code4) at=$&tr
meas tran b_done find v(done) at=$&tr
let tr = tc_lo
meas tran clo_c0 find v(code0) at=$&tr
meas tran clo_c1 find v(code1) at=$&tr
meas tran clo_c2 find v(code2) at=$&tr
meas tran clo_c3 find v(code3) at=$&tr
meas tran clo_c4 find v(code4) at=$&tr
meas tran clo_done find v(done) at=$&tr
let tr = tc
meas tran c_c0 find v(code0) at=$&tr
meas tran c_c1 find v(code1) at=$&tr
meas tran c_c2 find v(code2) at=$&tr
meas tran c_c3 find v(code3) at=$&tr
meas tran c_c4 find v(code4) at=$&tr
meas tran c_done find v(done) at=$&tr
let tr = tovr-0.2u
meas tran pre_c0 find v(code0) at=$&tr
meas tran pre_c1 find v(code1) at=$&tr
meas tran pre_c2 find v(code2) at=$&tr
meas tran pre_c3 find v(code3) at=$&tr
meas tran pre_c4 find v(code4) at=$&tr
meas tran pre_done find v(done) at=$&tr
let tr = tovr+0.2u
meas tran ovr_c0 find v(code0) at=$&tr
meas tran ovr_c1 find v(code1) at=$&tr
meas tran ovr_c2 find v(code2) at=$&tr
meas tran ovr_c3 find v(code3) at=$&tr
meas tran ovr_c4 find v(code4) at=$&tr
meas tran ovr_done find v(done) at=$&tr
let tr = tleft+0.2u
meas tran left_c0 find v(code0) at=$&tr
meas tran left_c1 find v(code1) at=$&tr
meas tran left_c2 find v(code2) at=$&tr
meas tran left_c3 find v(code3) at=$&tr
meas tran left_c4 find v(code4) at=$&tr
meas tran left_done find v(done) at=$&tr
let tr = tlate
meas tran late_c0 find v(code0) at=$&tr
meas tran late_c1 find v(code1) at=$&tr
meas tran late_c2 find v(code2) at=$&tr
meas tran late_c3 find v(code3) at=$&tr
meas tran late_c4 find v(code4) at=$&tr
meas tran late_done find v(done) at=$&tr
let vs = vsupply
setplot new
let idx = 0
let vsupply = tran1.vs
let trim_ovr = 7
let a_c0 = tran1.a_c0
let a_c1 = tran1.a_c1
let a_c2 = tran1.a_c2
let a_c3 = tran1.a_c3
let a_c4 = tran1.a_c4
let a_done = tran1.a_done
let b_c0 = tran1.b_c0
let b_c1 = tran1.b_c1
let b_c2 = tran1.b_c2
let b_c3 = tran1.b_c3
let b_c4 = tran1.b_c4
let b_done = tran1.b_done
let clo_c0 = tran1.clo_c0
let clo_c1 = tran1.clo_c1
let clo_c2 = tran1.clo_c2
let clo_c3 = tran1.clo_c3
let clo_c4 = tran1.clo_c4
let clo_done = tran1.clo_done
let c_c0 = tran1.c_c0
let c_c1 = tran1.c_c1
let c_c2 = tran1.c_c2
let c_c3 = tran1.c_c3
let c_c4 = tran1.c_c4
let c_done = tran1.c_done
let pre_c0 = tran1.pre_c0
let pre_c1 = tran1.pre_c1
let pre_c2 = tran1.pre_c2
let pre_c3 = tran1.pre_c3
let pre_c4 = tran1.pre_c4
let pre_done = tran1.pre_done
let ovr_c0 = tran1.ovr_c0
let ovr_c1 = tran1.ovr_c1
let ovr_c2 = tran1.ovr_c2
let ovr_c3 = tran1.ovr_c3
let ovr_c4 = tran1.ovr_c4
let ovr_done = tran1.ovr_done
let left_c0 = tran1.left_c0
let left_c1 = tran1.left_c1
let left_c2 = tran1.left_c2
let left_c3 = tran1.left_c3
let left_c4 = tran1.left_c4
let left_done = tran1.left_done
let late_c0 = tran1.late_c0
let late_c1 = tran1.late_c1
let late_c2 = tran1.late_c2
let late_c3 = tran1.late_c3
let late_c4 = tran1.late_c4
let late_done = tran1.late_done
set wr_singlescale
set wr_vecnames
wrdata modes.dat vsupply trim_ovr a_c0 a_c1 a_c2 a_c3 a_c4 a_done b_c0 b_c1 b_c2 b_c3 b_c4 b_done clo_c0 clo_c1 clo_c2 clo_c3 clo_c4 clo_done c_c0 c_c1 c_c2 c_c3 c_c4 c_done pre_c0 pre_c1 pre_c2 pre_c3 pre_c4 pre_done ovr_c0 ovr_c1 ovr_c2 ovr_c3 ovr_c4 ovr_done left_c0 left_c1 left_c2 left_c3 left_c4 left_done late_c0 late_c1 late_c2 late_c3 late_c4 late_done
.endc
.end
