* sar_unknown: the logic alone through d_cosim (benches/sar_cosim.spice), with the check that the
* whole-circuit decks use (benches/sar_cosim_check.sp). make unknown-test runs it in a folder
* holding header.spice (kit models and stdcells at tt), those two files and sar_cosim.vvp: on the
* product's netlist it must pass, on a netlist with a planted unknown it must fail.
.include header.spice
.include sar_cosim.spice
.param vdd=1.2
.param en_vth=0.6
.csparam vsupply='vdd'
* the check reads xdut.xsar.unk, as in the whole circuit
* por_n tied to the supply: en alone resets the logic here
.subckt logic clk en ok ovr_en t0 t1 t2 t3 t4 cmp code0 code1 code2 code3 code4 done cal_en strobe vdd vss
xsar clk en vdd ok ovr_en t0 t1 t2 t3 t4 cmp code0 code1 code2 code3 code4 done cal_en strobe vdd vss gannet_sar
.ends logic
vdd vdd 0 pwl(0 0 1u 1.2)
ven ens 0 pwl(0 0 2u 0 2.01u 1.2)
ren ens en 1k
vclk clks 0 pulse(0 1.2 3u 10n 10n 990n 2u)
rclk clks clk 1k
vok oks 0 pwl(0 0 5u 0 5.01u 1.2)
rok oks ok 1k
* cmp high for the first two decisions, then low
vcmp cmps 0 pwl(0 1.2 30u 1.2 30.01u 0)
rcmp cmps cmp 1k
rovr 0 ovr 1k
xdut clk en ok ovr ovr ovr ovr ovr ovr cmp c0 c1 c2 c3 c4 done cal_en strobe vdd 0 logic
.save v(done) v(c0) v(c1) v(c2) v(c3) v(c4)
.options method=gear reltol=1e-4
.control
tran 20n 80u
meas tran tdone when v(done)=0.6 rise=1
.endc
.include sar_cosim_check.sp
.end
