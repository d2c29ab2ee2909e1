* ramp: power-up from a 1 ms supply ramp with en tied to the supply through 1 kOhm from the
* start, VREF and the clock valid from the start (the datasheet's case where en rises early),
* run with the logic through d_cosim by benches/whole.tcl. The search must decide with the
* supply in range: the outputs are read 0.1 us after done rises, and again at the end of the
* ramp. Writes ramp.dat (t_ref, done's time, the supply there, the code bits, the supply at the
* first strobe), ramp_done.dat and ramp_end.dat (outputs and target); the figures come from
* scripts/ramp_post.tcl. Logic levels are taken against half the supply at the same instant.
* The d_cosim logic reads en high from time zero (whole.tcl sets en_vth for this deck,
* benches/sar_cosim.spice): its reset through the ramp is por_n, from the analog cell por, and
* not an edge that the simulator makes at time zero.
.param tramp=1m
.param tref='tramp*1.08/vdd'
.param tstop='tramp+20u' tend_m='tramp+19.5u'
.param tclk='1/fclk'
.csparam tref='tref'
.csparam tstop='tstop'
.csparam tend_m='tend_m'
.csparam vrefv='vref'
.csparam vsupply='vdd'
vsup vdd 0 pwl(0 0 {tramp} {vdd})
ren vdd en 1k
cen en 0 20f
* clock at full swing from the start, 10 ns edges through 1 kOhm
vclk clks 0 pulse(0 {vdd} 1u 10n 10n {tclk/2-10n} {tclk})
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
* replica of rcal's unit, mismatch off: R_cal = 161 R_unit
xru ru 0 0 rhigh w=4u l=7.05u m=1 b=0 mm_ok=0
vru ru 0 5m
.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd) v(en) v(xdut.strobe) v(xdut.ok)
+ i(vk0) i(vk1) i(vk2) i(vk3) i(vs0) i(vs1) i(vru)
* the default chgtol: through d_cosim the only kit cells are the crossings' buffers (design notes 52)
.options method=gear reltol=1e-4 trtol=1 klu
.control
* step limit 200 ns: for most of the millisecond only the clock switches, and its edges and the
* search are stepped by the truncation error; the 20 ns default took 1.5 times the CPU time for
* the same figures to 6 digits (design notes 63)
tran 20n $&tstop 0 200n
* done and the first strobe: rising through half the supply (plus 50 mV, so a dead supply never counts)
let dd = v(done) - 0.5*v(vdd) - 0.05
let sd = v(xdut.strobe) - 0.5*v(vdd) - 0.05
meas tran tdone when dd=0 rise=1
meas tran tstb when sd=0 rise=1
meas tran vdd_strobe find v(vdd) at=$&tstb
let tdone_m = tdone + 0.1u
meas tran vdd_done find v(vdd) at=$&tdone_m
meas tran c0 find v(code0) at=$&tdone_m
meas tran c1 find v(code1) at=$&tdone_m
meas tran c2 find v(code2) at=$&tdone_m
meas tran c3 find v(code3) at=$&tdone_m
meas tran c4 find v(code4) at=$&tdone_m
meas tran d_k0 find i(vk0) at=$&tdone_m
meas tran d_k1 find i(vk1) at=$&tdone_m
meas tran d_k2 find i(vk2) at=$&tdone_m
meas tran d_k3 find i(vk3) at=$&tdone_m
meas tran d_s0 find i(vs0) at=$&tdone_m
meas tran d_s1 find i(vs1) at=$&tdone_m
meas tran d_ru find i(vru) at=$&tdone_m
meas tran e_k0 find i(vk0) at=$&tend_m
meas tran e_k1 find i(vk1) at=$&tend_m
meas tran e_k2 find i(vk2) at=$&tend_m
meas tran e_k3 find i(vk3) at=$&tend_m
meas tran e_s0 find i(vs0) at=$&tend_m
meas tran e_s1 find i(vs1) at=$&tend_m
meas tran e_ru find i(vru) at=$&tend_m
* target VREF / R_cal (the copy's current), R_cal = 161 R_unit from the replica at the same instant
let d_itarget = vrefv/(161*(-5m/d_ru))
let e_itarget = vrefv/(161*(-5m/e_ru))
let tr0 = tref
setplot new
let idx = 0
let t_ref = tran1.tr0
let t_done = tran1.tdone
let vdd_done = tran1.vdd_done
let c0 = tran1.c0
let c1 = tran1.c1
let c2 = tran1.c2
let c3 = tran1.c3
let c4 = tran1.c4
let vdd_strobe = tran1.vdd_strobe
set wr_singlescale
set wr_vecnames
wrdata ramp.dat t_ref t_done vdd_done c0 c1 c2 c3 c4 vdd_strobe
let isnk0 = -tran1.d_k0
let isnk1 = -tran1.d_k1
let isnk2 = -tran1.d_k2
let isnk3 = -tran1.d_k3
let isrc0 = tran1.d_s0
let isrc1 = tran1.d_s1
let itarget = tran1.d_itarget
wrdata ramp_done.dat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 itarget
let isnk0 = -tran1.e_k0
let isnk1 = -tran1.e_k1
let isnk2 = -tran1.e_k2
let isnk3 = -tran1.e_k3
let isrc0 = tran1.e_s0
let isrc1 = tran1.e_s1
let itarget = tran1.e_itarget
wrdata ramp_end.dat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 itarget
.endc
.end
