* gannet-bias top level: a self-calibrating 1 uA bias generator on IHP SG13G2.
* Hand-written. The leaf cells (core, startup, cbias, supmon, por, trim, rcal, mirrors, preamp, latch) are xschem
* schematics, supplied by name; the logic gannet_sar is Yosys's sg13g2 netlist typed out as kit
* stdcells (build/sar/sar.spice), included by the benches.
*
* Ports (architecture, Top level):
*   vdd vss          supply, 1.08-1.32 V
*   en               0: analog off, logic reset; 1: start, calibrate, hold
*   clk              500 kHz; may stop once done = 1
*   vref             0.4 V, valid from en rising until done
*   ovr_en trim_ovr* override: code = trim_ovr at once, no search, done = 1
*   isnk0..3         1 uA NMOS sinks (cascoded, 0.35-0.8 V); isrc0..1 1 uA PMOS sources
*   code0..4 done    held code and done flag
.subckt gannet_bias vdd vss en clk vref ovr_en trim_ovr0 trim_ovr1 trim_ovr2 trim_ovr3 trim_ovr4
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 code0 code1 code2 code3 code4 done
* the analog cells (below)
xan vdd vss en vref cal_en strobe code0 code1 code2 code3 code4 ok cmp por_n
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 gannet_analog
* successive-approximation logic on kit stdcells; every flop reset while en = 0 or por_n = 0
xsar clk en por_n ok ovr_en trim_ovr0 trim_ovr1 trim_ovr2 trim_ovr3 trim_ovr4 cmp
+ code0 code1 code2 code3 code4 done cal_en strobe vdd vss gannet_sar
.ends gannet_bias

* The analog cells as wired in gannet_bias, also placed alone by the benches that drive cal_en,
* strobe and the code themselves (benches/kick.sp).
.subckt gannet_analog vdd vss en vref cal_en strobe code0 code1 code2 code3 code4 ok cmp por_n
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
* self-biased core and its two-stage start-up
xcore vdd vss en pb nb nc rs inj core
xsu vdd vss en pb nb inj okc startup
* the calibration bias line pc, always on: the preamp's and the monitor's switched tails mirror
* from it, so that nothing on pb or the sinks' lines switches with cal_en
xcb vdd vss nb pc cbias
* ok for the logic: core running and the supply in range (vdd x 900/2292 above vref: 1.016 V at
* VREF 0.4 V; VREF +-5 % keeps it inside 0.955-1.08 V); it watches the whole search
xsm vdd vss cal_en pc vref okc ok supmon
* the logic's power-on reset: por_n low from the ramp until ok has been seen, and again while the
* supply is below about 0.7 to 0.85 V or the core carries no current
xpor vdd vss pb nb okc ok por_n por
* core resistor, trimmed by the held code
xtrim vdd vss rs code0 code1 code2 code3 code4 trim
* output bank, and the calibration copy (always on, two cells' current) into the calibration
* resistor (161 rhigh units): the outputs are 3.97/4 of the copy
xmir vdd vss en pb vc isrc0 isrc1 isnk0 isnk1 isnk2 isnk3 mirrors
xrcal vc vss rcal
* estimated wires between the cells (a drawn cell's own wiring comes from its extraction):
* pb from the core to the start-up and the mirror bank; nb to the start-up and cbias;
* vc from the mirror bank to rcal and the preamp; pc from cbias to the monitor
xwpb pb vss cparasitic c=250f
xwnb nb vss cparasitic c=30f
xwvc vc vss cparasitic c=30f
xwpc pc vss cparasitic c=30f
* comparator: vc against vref
xpre vdd vss cal_en pc vc vref outp outn preamp
xlat vdd vss strobe outp outn cmp latch
.ends gannet_analog
