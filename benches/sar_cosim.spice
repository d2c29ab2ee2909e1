* gannet_sar through ngspice's d_cosim: the synthesised netlist (build/sar/sar_syn.v with the kit
* cells' Verilog, wrapped by tb/sar_cosim.sv) runs event-driven in Icarus. It stands in for the
* kit-cell subcircuit build/sar/sar.spice, with the same ports.
* Every crossing is a kit buffer on transistors, supplied from vdd, so no bridge drives or loads
* an analog cell: each input (cmp and ok from the latch and the start-up, the rest from the bench)
* drives a buffer whose output feeds the adc bridge; each output leaves the dac bridge through a
* buffer. por_n, the power-on reset from the analog cell por, crosses like the other inputs. en
* crosses at the parameter en_vth, half the supply (benches/whole.tcl sets it) but in a deck that
* ties en to the supply: there the flops see en at their own supply from the instant they work, so
* en reads 1 from time zero (en_vth below 0 V) and only por_n, held low by its circuit through the
* ramp, resets the logic; a threshold fixed at half the corner's supply would read en low until
* the ramp passed it and reset the logic at time zero, which no flop sees on silicon. The
* wrapper's unknown output (any logic output x or z) comes out on node unk, which the deck reads
* to fail the run (design review DR-12). The run's folder holds sar_cosim.vvp.
.subckt gannet_sar clk en por_n ok ovr_en trim_ovr0 trim_ovr1 trim_ovr2 trim_ovr3 trim_ovr4 cmp
+ code0 code1 code2 code3 code4 done cal_en strobe vdd vss
xi0 bclk clk vdd vss sg13g2_buf_1
xi1 ben en vdd vss sg13g2_buf_1
xi2 bok ok vdd vss sg13g2_buf_1
xi3 bovr ovr_en vdd vss sg13g2_buf_1
xi4 bt0 trim_ovr0 vdd vss sg13g2_buf_1
xi5 bt1 trim_ovr1 vdd vss sg13g2_buf_1
xi6 bt2 trim_ovr2 vdd vss sg13g2_buf_1
xi7 bt3 trim_ovr3 vdd vss sg13g2_buf_1
xi8 bt4 trim_ovr4 vdd vss sg13g2_buf_1
xi9 bcmp cmp vdd vss sg13g2_buf_1
xi10 bpor por_n vdd vss sg13g2_buf_1
* buffer outputs swing rail to rail: one threshold at half the supply, no unknown band
aadc [bclk bok bovr bt0 bt1 bt2 bt3 bt4 bcmp bpor] [dclk dok dovr dt0 dt1 dt2 dt3 dt4 dcmp dpor] sar_adc
.model sar_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aen [ben] [den] sar_adc_en
.model sar_adc_en adc_bridge in_low={en_vth} in_high={en_vth} rise_delay=10p fall_delay=10p
asar [dclk den dok dovr dt0 dt1 dt2 dt3 dt4 dcmp dpor] [dc0 dc1 dc2 dc3 dc4 ddone dcal dstb dunk] sar_vvp
.model sar_vvp d_cosim simulation="ivlng" sim_args=["sar_cosim.vvp"] delay=1n
* dac outputs at the corner's supply, 100 ps edges (the buffers shape the edges seen outside)
adac [dc0 dc1 dc2 dc3 dc4 ddone dcal dstb dunk] [bc0 bc1 bc2 bc3 bc4 bdone bcal bstb unk] sar_dac
.model sar_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xo0 code0 bc0 vdd vss sg13g2_buf_1
xo1 code1 bc1 vdd vss sg13g2_buf_1
xo2 code2 bc2 vdd vss sg13g2_buf_1
xo3 code3 bc3 vdd vss sg13g2_buf_1
xo4 code4 bc4 vdd vss sg13g2_buf_1
xo5 done bdone vdd vss sg13g2_buf_1
xo6 cal_en bcal vdd vss sg13g2_buf_1
xo7 strobe bstb vdd vss sg13g2_buf_1
.ends gannet_sar
