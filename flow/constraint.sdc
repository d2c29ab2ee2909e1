# Timing of gannet_sar: one clock, clk, at 500 kHz (the specification's clock), with a 5% derate
# on every cell and net delay, early and late. The block sits beside the analog cells of
# gannet-bias; its inputs come from the microcontroller's logic and from the comparator's latch,
# its outputs go to the trim switches, the calibration copy's switch, the latch's strobe and
# the system.

set clk_period 2000.0
create_clock -name clk -period $clk_period [get_ports clk]
# strobe leaves through its own clock gate (u_cg_strobe) as a forwarded clock: a generated clock
# on the port. It rises at a clk rising edge in the 4th cycle of a bit only; the timer sees it
# at every edge, which is pessimistic and costs nothing here.
create_generated_clock -name strobe -source [get_ports clk] -combinational [get_ports strobe]
# after the clock tree (the flow's post-CTS hook sets clock_tree_built): both clocks propagated
# through the tree and the kit clock gates (sg13g2_lgcp_1), strobe with its latency from clk
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drivers: the clock from a strong buffer of the system's tree, the other inputs from a small
# kit buffer (the microcontroller's logic, the latch's SR stage, the power-on reset's latch)
set async_in [get_ports {en por_n ok ovr_en trim_ovr*}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en por_n ok ovr_en trim_ovr* cmp}]
# loads: the trim's switch gates, the cal copy's switch, the latch's strobe input, a kit buffer
# input at the system's side, and the wiring between them
set_load 0.05 [all_outputs]

# cmp: held by the latch's SR stage, it moves only after the strobe rises and is sampled at the
# next clk rising edge. The latch resolves within 100 ns (architecture, latch sizing aims);
# -min 0 lets it move right at the strobe's edge, earlier than the latch can.
set_input_delay -clock strobe -max 100.0 [get_ports cmp]
set_input_delay -clock strobe -min 0.0 [get_ports cmp]

# en and por_n (enable and power-on reset, the flops' asynchronous reset together), ok
# (synchronised by two flops), ovr_en (sampled by one flop; gates the outputs directly) and
# trim_ovr (to code through the override multiplexer only) have no clock relation. Each keeps a setup bound: it settles within a quarter period of a clk
# edge, so that its path to a flop, or through the override multiplexer to an output with that
# output's half-period budget, fits in one period. No hold relation exists for them: the RTL
# takes each crossing (the synchroniser, the reset released into flops that hold their reset
# value until ok_sync, one sampling flop for ovr_en), so their hold and removal checks are off.
set_input_delay -clock clk -max [expr {$clk_period / 4}] $async_in
set_input_delay -clock clk -min 0.0 $async_in
# asynchronous inputs: no hold or removal relation to clk (comment above)
set_false_path -hold -from $async_in

# outputs: code, done and cal_en settle within half a period (the trim then has three cycles
# to settle before its strobe); strobe is the forwarded clock above and has no output delay
set data_out [get_ports {code* done cal_en}]
set_output_delay -clock clk -max [expr {$clk_period / 2}] $data_out
set_output_delay -clock clk -min 0.0 $data_out

# 5% derate on every cell and net delay: late paths 5% slower, early paths 5% faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05
