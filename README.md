# gannet-bias

A self-calibrating bias generator on IHP SG13G2 (sg13_lv devices, 1.08-1.32 V, -40 to 85 C) for
the analog peripherals of a low-power microcontroller. A weak-inversion self-biased cascode core
(a 1:16 beta multiplier whose NMOS cascodes are biased from the loop's own diode-connected
devices) starts on its own through a two-stage start-up (a strong injector during the ramp, then
fully off; a weak always-on injector into the 1x diode stack). At power-up a 5-bit
successive-approximation search trims the core resistor until a scaled copy of the current,
across a calibration resistor R_cal of the same rhigh unit, equals VREF (0.4 V). The code is then
held: four NMOS sinks and two PMOS sources keep their current through sleep with VREF and the
clock off.

The outputs are 1 uA at typical and track VREF over R_cal, not a fixed current: each is
VREF / (2 R_cal), scaled by (1 - LSB/2), with R_cal the kit's value of the calibration resistor
at the corner and temperature. In the CI run below R_cal was 200, 290 and 132 kOhm and the sinks
carried 1.009 uA at tt, 0.697 uA at slow_cold and 1.519 uA at fast_hot (extracted core, start-up
and mirror bank). The core itself runs 1 uA a branch at tt. A system that needs a current independent of the resistor's process and
temperature must scale for it.

```
 vdd ─┬────────────┬────────────────────────┬───────────────────────────┐
 en ─►│ startup    │ inj                    │ pb                        │
      │ strong +   ├─────►┌──────────┐  pb  ┌┴─────────────────────────┐ │
      │ weak inj.  │ sense│ core     ├─────►│ mirrors: 2 PMOS sources, ├─┼─► isrc[1:0]
      └──┬─────────┘◄─────┤ K = 16,  │      │ cal copy, nref, 4 cas-   ◄─┼── isnk[3:0]
         │ okc            │ NMOS cas-│      │ coded NMOS sinks         │ │
  ┌──────┴─────┐ vref     │ coded    │      └──┬───────────────────────┘ │
  │ supmon:    │◄──       └────┬─────┘         │ ical (cal_en)           │
  │ okc and    │                │ rs       ┌────┴────┐ vc ┌────────┐  ┌───┴──────┐
  │ vdd > 1.04 │           ┌────┴─────┐    │ rcal    ├───►│ preamp ├─►│ latch    ├─ cmp
  └──────┬─────┘           │ trim 5 b │    └─────────┘    └───▲────┘  └───▲──────┘
         │ ok              └────▲─────┘              vref ────┘   strobe  │
 clk, ovr_en, trim_ovr ──►[ sar: SystemVerilog on sg13g2 stdcells ]──► code[4:0], done, cal_en
```

Power-up, as the logic and the whole-circuit benches run it: the supply ramps; en rises (VREF
must be valid from en rising until done); the core starts; the supply monitor (supmon) lets `ok`
through once the core runs and vdd x 5/13 has passed VREF (about 1.04 V), so that a search that en
starts early on a slow ramp waits for the supply; 2 cycles to synchronise ok, 4 cycles of settling
at code 16, 5 bits of 4 cycles; cal_en falls; 8 more cycles for the outputs to settle; done rises,
and VREF and the clock may go. With a 1 us ramp done rises 67.0 us after the supply passes 1.08 V
at every corner in the CI run; in the schematic run it rose one clock cycle later at slow_cold
(69.0 us). Code 0 or 31 with done = 1 means the search ran out of range (VREF
absent or out of specification); done = 0 means no calibration has completed. en low powers down
and clears; en high again recalibrates.

## Results

Runs on this machine on 2026-12-26:
- **CI**: `signoff run signoff/gannet.toml` inside `.ci/run` on a clean clone of commit c503cc1
  (empty HOME). Core, startup and mirrors are simulated from their C-only extraction (the layout
  keys in signoff/gannet.toml), the other cells from the schematic. signoff's own table labels
  these rows "met on the schematic"; the netlists in each run's folder (cells.spice) are the
  extracted ones.
- **sim --schematic**: `signoff sim signoff/gannet.toml startup restart whole compliance match
  stability supmon codestep injector modes ramp offset drift --schematic --samples 0 -j 8` on
  commit 5da32c9 (its schematics are those of the CI run; the start-up's layout has changed
  since, not its schematic): every cell from its schematic, the decks of that commit, no mismatch
  samples. 18 min 50 s of wall time, 82 CPU-minutes.
- **make yield**: the calibration yield on the Verilog-A model (sources of commit 55dbf86): the
  model bench at each corner, 30 mismatch samples of the match and offset benches, 1000 draws
  a corner (below, and the datasheet).

Triplets are tt / slow_cold / fast_hot. Rows marked "project" are the project's own, in
signoff/gannet.toml; the others are the specification's locked limits.

| row (limit) | schematic (sim --schematic) | extracted (CI) | bench |
|---|---|---|---|
| calibration: done after the supply passes 1.08 V (100 us) | 67.0 / 69.0 / 67.0 us | 67.0 / 67.0 / 67.0 us | whole, logic on kit transistors |
| held code (16 nominal) | 16 / 6 / 24 | 16 / 6 / 24 | whole |
| sink current 0.1 us after done (absolute) | 1.009 / 0.697 / 1.519 uA | 1.009 / 0.697 / 1.519 uA | whole |
| source current 0.1 us after done (absolute) | 1.006 / 0.697 / 1.508 uA | 1.006 / 0.697 / 1.508 uA | whole |
| function_tt, function: worst output error 0.1 us after done (4%) | 0.95 / 1.16 / 0.58 % | 0.95 / 1.16 / 0.58 % | whole |
| accuracy: worst error in sleep, VREF 0 V, clock stopped (4%) | 0.95 / 1.16 / 0.58 % | 0.95 / 1.16 / 0.58 % | whole |
| accuracy_mismatch: worst of 10 samples at tt (4%; stretch 3%) | not run | 2.01 % (0.39 to 2.01) | whole, d_cosim |
| accuracy_slow_cold: worst of 5 samples (4%, project) | not run | 2.15 % (0.65 to 2.15) | whole, d_cosim |
| line: 1.08 to 1.32 V at the held code (2%) | 0.76 / 1.00 / 1.06 % | 0.76 / 1.00 / 1.06 % | whole |
| quiescent, outputs excluded (5 uA, typical only) | 4.35 uA | 4.35 uA (3.00 and 7.35 uA at the other corners, not bound) | whole |
| bridge_dev: d_cosim against kit transistors, any output (0.1%, project) | 0 / 1.4e-5 / 0 % | 9.9e-5 / 1.4e-5 / 0 % | whole |
| bridge_code: held code, d_cosim against kit transistors (0, project) | 0 / 0 / 0 | 0 / 0 / 0 | whole |
| modes at tt, through d_cosim (project): VREF absent: code, done | 31, 1 | 31, 1 | modes |
| modes: en pulsed after sleep, VREF valid: code change, done | 0, 1 | 0, 1 | modes |
| modes: override mid-search: code - trim_ovr, done | 0, 1 | 0, 1 | modes |
| modes: override left: code, done (until en is cycled) | 16, 0 | 16, 0 | modes |
| ramp_accuracy: 1 ms ramp at fast_hot, en tied to the supply (4%, project) | 0.87 %, code 23 | 0.88 %, code 23, first strobe at 1.063 V, done 36.8 us after 1.08 V | ramp case (the whole bench at fast_hot in CI), d_cosim |
| supply_monitor: threshold (1.0 to 1.07 V, project) | 1.045 / 1.046 / 1.044 V | 1.045 / 1.046 / 1.044 V | supmon |
| startup_time, 1 us ramp; the 1 ms ramp gives 0 (20 us) | 2.66 / 4.00 / 1.19 us | 0.79 / 0.61 / 0.86 us | startup |
| startup_zero (1000 us) | 1.18 / 2.63 / 0.90 us | 1.83 / 2.27 / 1.38 us | restart |
| compliance, 0.35 to 0.8 V (2%) | 0.21 / 0.15 / 0.23 % | 0.21 / 0.16 / 0.23 % | compliance |
| matching, sigma sink/sink, 30 samples at tt (1%) | not run | 0.41 % | match |
| matching_sources, 30 samples at tt (1%) | not run | 0.42 % | match |
| matching_slow_cold, sinks / sources, 30 samples (1%, project) | not run | 0.57 / 0.55 % | match |
| code_margin: code over 30 samples at slow_cold and fast_hot (2 to 29, project) | not run | 5 to 25 | match |
| stability: overshoot after a 2% step at rs (10%) | 0.0001 / 0.0002 / 0 % | 0.0001 / 0.0003 / 0 % | stability |
| settling: 0.1 LSB after a 16-LSB code step, slow_cold (6 us, project) | 4.69 us (4.04 and 3.45 us at tt and fast_hot) | 4.87 us (4.20 and 3.56 us at tt and fast_hot) | codestep |
| code_step_kick (0.25 LSB, project) | 0.129 / 0.143 / 0.123 LSB | 0.119 / 0.132 / 0.113 LSB | codestep |
| weak injector at 1.32 V (50 nA, project) | 23.6 / 14.7 / 37.7 nA | 23.6 / 14.7 / 37.6 nA | injector |
| weak injector's move, 1.08 to 1.32 V (10%, project) | 8.6 / 9.3 / 8.6 % | 8.6 / 9.3 / 8.6 % | injector |
| strong injector, core off (1 uA, project) | 8.75 / 9.45 / 8.21 uA | 8.75 / 9.45 / 8.21 uA | injector |
| strong injector's leakage, core running (1 nA, project) | 0.014 / 0.0034 / 0.058 nA | 0.014 / 0.0034 / 0.058 nA | injector |
| comparator offset, sigma of 30 samples at tt (reported) | not run | 0.32 mV | offset |
| drift -40 to 85 C at the held code (reported) | 28 / 77 / 45 % | 28 / 77 / 45 % | drift |
| model_agreement: the model's calibrated outputs against the transistors' (3%) | - | 1.38 / 1.01 / 0.25 % (codes 17 / 6 / 23 against 16 / 6 / 24) | model (model and extracted transistors) |
| trim_dnl: worst code step against the fitted law (0.5 LSB, project) | - | 0.07 / 0.14 / 0.13 LSB | model |
| calibration yield, 1000 draws a corner over mismatch and -40..85 C (make yield, not in CI) | - | 100 % within 4 % and 3 % at each corner; worst 2.25 / 2.40 / 2.51 % | model |
| logic_bench: failures of the logic's bench around the model (0) | - | 0 of 24 cases | logic (RTL through d_cosim, model) |
| logic_reset: unknown outputs after reset (0) | - | 0 (RTL and netlist) | reset (Icarus) |
| flow_setup, flow_hold: worst slack at slow and fast, 5% derate (0 ns) | - | 498.8 ns (slow), 0.188 ns (fast) | flow (routed, OpenRCX) |
| flow_route: routing and DRC violations (0) | - | 0 (global density rules left out, below) | flow |
| own rule script on the drawn cells: LU.b and wide-line spacing (0 each, project) | - | 0 violations in 18 counts | rules |
| drawn cells: DRC, LVS, C-only extraction (signoff/core.toml, startup.toml, mirrors.toml) | - | SIGNOFF PASS each | - |

The CI run ends SIGNOFF PASS for gannet and for each drawn cell's configuration (core, startup,
mirrors): every row is met, nothing is pending, and the four planted faults are caught:
supmon_tap by supply_monitor (0.870 V at fast_hot), trim_short_segment by trim_dnl (2.33 LSB at
slow_cold), sar_lsb_ignores_cmp by logic_bench (14 failures) and, in signoff/startup.toml,
startup_no_tie by the kit's DRC (LU.b). The drift row is reported, not bound: the trim is made
once, at the temperature of power-up, so the outputs move by that much if the temperature moves
afterwards; a system that needs less recalibrates by cycling en.

The model (model/gannet_bias.va, OpenVAF) gives the outputs against code, supply and
temperature from the core's n U_T ln K over the trim law R0 (0.75 + 0.5 code/31), the
resistors' temperature coefficients, the output bank's ratios, the line coefficient and the
calibration copy into R_cal. The model bench (`benches/model.tcl`) fits it at each corner from
block benches that it runs itself on transistors (the trim at all 32 codes and rcal alone; core,
start-up, trim, output bank and rcal at codes 0 and 31 and at 1.08 and 1.32 V), calibrates the
same blocks on transistors and the model with the search's rule, and prints agree_pct, the worst
output of the model against the transistors at their calibrated codes. Its fitted cards, the
output against code and the yield histogram are in the datasheet (doc/datasheet.md). The yield
record (`make yield`, 36 min with three cores for the samples, other jobs sharing the machine)
found every draw within 4 % and within 3 % at each corner: worst 2.25 / 2.40 / 2.51 %, codes
5 to 25; it draws mismatch and temperature, not process (each corner's card is one process
point).

The logic's layout: `make flow` takes rtl/sar.sv through the kit's stock OpenROAD flow (ORFS
under FLOW_HOME, platform ihp-sg13g2; flow/config.mk, flow/constraint.sdc): synthesis by ORFS's
slang front end, floorplan, placement, the clock tree through the two kit clock gates, repair at
the slow and fast corners, routing, filler cells, metal fill, GDS and the platform's KLayout DRC
deck. `make flow-figures` then times the routed block in OpenSTA at each corner on its own (kit
Liberty slow 1.08 V 125 C and fast 1.32 V -40 C, the 500 kHz clock, a 5% derate early and late,
the flow's OpenRCX parasitics of the routed layout) and adds up its violations. In the run
`signoff sim signoff/gannet.toml flow --corner tt -j 2` on 2026-12-26, from an empty build/flow,
all three flow rows were met, from the routed and extracted layout: 110 cells on a 98.6 um square
die (1706 um2 of cells, 45% of the core); worst setup slack 498.775 ns at slow (an asynchronous
input's quarter-period budget through the override multiplexer to code, with the output's
half-period budget; register to register 1998.3 ns in the same layout at slow); worst hold
slack 0.188 ns at fast; 0 violations (detailed-route DRC, antenna nets, the KLayout deck with its
global density rules off, max slew, fanout and capacitance, 0 each). The full deck gives 13
density items: Metal1 to 5, Activ and GatPoly are below the kit's global minimum on a block this
size, which the kit states for the whole chip and the chip's fill sets; they are not counted.
ORFS took 59.6 s of wall time and 71.7 CPU-seconds (57.2 s user, 14.6 s system) on 2 threads,
the timing and counts under 2 s more; the same run after `make clean all` gave the same figures
in 67.6 s (81.1 CPU-seconds), other jobs sharing the machine. `make flow-plot` draws doc/layout_sar.png from that GDS
(outlines, metal fill left out).

The logic's bench around the model (`benches/logic.tcl`, row logic_bench, figure
logic.failures) runs the search as written, rtl/sar.sv with the kit cells' Verilog for its
clock gates, event-driven in Icarus through ngspice's d_cosim, against the Verilog-A model with
the card that the model bench fitted at tt, in one transient of 2.05 ms. Each of 16 trim cases
is its own instance of the model with the core current scaled by a factor from 0.5 to 1.5, so
the crossing of the model's equation runs from below code 0 to past code 31 (each at least
0.47 LSB from a code boundary); the case passes when the code equals the one the model's
equations give (computed in Tcl from the same card), done rises at the 34th clock edge after
ok (66.5 us after it here), and code 16 and done 0 hold while en is low. Then, on one instance
(code 23): the override after done (trim_ovr at once, with done 1 and cal_en 0, and followed
while it is held; released, the held code with done 1), the clock and VREF gone after done
(code and done held 100 us, an override answered with the clock stopped), en cycled (code 16
and done 0 while low, the same code again), the override raised mid-search and left (code 16
and done 0 until en is cycled, then a full calibration), the clock stopped for 60 us
mid-search (the code, done 0 and cal_en 1 held; the search then ends on its 34th edge with the
same code), VREF at 0 V at en rising (code 31, done on time), and the wrapper's unknown flag
low throughout. It prints a line for each of the 24 cases and `failures = N`. In
`signoff sim signoff/gannet.toml logic --corner tt` on commit 678bdef (model and RTL, no
transistor) it printed failures = 0 in 8.2 s of wall time (ngspice 4.5 s); the planted fault
tests/faults/sar_lsb_ignores_cmp.patch (the last decision ignores cmp), run the same way on a
patched copy of that commit, gave failures = 14.

## Use

- `make sim` runs the main job: the whole circuit at typical on transistors, with the logic
  event-driven through ngspice's d_cosim (kit buffers on transistors at every crossing), and
  prints the done time, the held code and each output's error 0.1 us after done (2 min 43 s on
  this machine, other jobs running).
- `make test` passes the tests: it builds everything from source (netlists, the logic, the GDS of
  the drawn cells), checks the typed-out files against their generators, runs the Tcl tests, the
  rule script's drawn cases, the logic's Icarus benches and the d_cosim unknown-output test, then
  `signoff run` on every configuration in signoff/.
- `make crossings` runs each block's shortest bench at the crossings (signoff/crossings/), outside
  CI; `make plots` draws the pictures of the drawn cells in doc/; `make rule-figures` prints the
  rule script's counts.
- `make flow` runs the logic through the OpenROAD flow into build/flow (about a minute on
  2 threads); `make flow-figures` prints its slack and violations (the flow bench); `make
  flow-plot` draws doc/layout_sar.png.
- `make yield` is the calibration yield on the model, a record too long for CI (36 min on this
  machine): at each corner the model bench's fit, 30 mismatch samples of the match and offset
  benches for the sigmas, and 1000 fixed-seed draws over mismatch and -40 to 85 C; each corner's
  report goes to build/yield/CORNER/report.txt. `make yield-plots` draws the output against code
  and the yield histogram from it.
- `make curves` makes the runs behind the datasheet's other curves (power-up, supply,
  temperature, compliance, start-up) into build/curves, and `make datasheet-plots` draws them
  into doc/ with scripts/curves.tcl and gnuplot.

The project needs `signoff`, the sign-off command installed on this machine, besides xschem,
ngspice, Yosys, Icarus Verilog, Magic, tclsh, python3 with the klayout module, patch and the IHP
SG13G2 kit under PDK_ROOT, OpenVAF for the Verilog-A model, and for the logic's flow OpenROAD,
the OpenROAD flow scripts (ORFS) under FLOW_HOME, the KLayout program (also for `make plots`)
and GNU time; gnuplot draws the datasheet's curves (not in CI). Only a signoff run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

Time, from the clean-clone CI run on 8 processors (c503cc1, `.ci/run` with an empty HOME):
28 min 45 s of wall time and 204 CPU-minutes (12198 s user, 68 s system), `make test` 1723 s of
it; the gannet sign-off 1689 s (spec 1602 s, faults 87 s), core, startup and mirrors 21, 39 and
26 s beside it. That meets the aim of 30 min and is about twice the aim of 100 CPU-minutes. In
the same run (benches/whole.tcl times each deck; the decks of one corner run side by side):
with the logic on kit-cell transistors 1387 / 1445 / 1319 s wall at tt / slow_cold / fast_hot,
through d_cosim 294 / 263 / 277 s, the 1 ms ramp case at fast_hot 1505 s, the mode changes
701 s; a mismatch sample runs the d_cosim deck alone (181-286 s). The kit-transistor runs, the
ramp case and the fifteen samples are the long poles; signoff starts its runs in the order of
the rows, so the whole bench runs the ramp case beside its own decks (design notes 49). Earlier
clean-clone runs: 4c76ad8 (the same benches; c503cc1 only stops a whole bench's other runs when
one fails) 27 min 29 s, 198 CPU-minutes; f80d515 (the mode changes after the slow_cold samples)
32 min 17 s, 209 CPU-minutes; f4948d8 (the ramp case as its own run, started 17 min in)
40 min 32 s, 209 CPU-minutes. On a machine of 2 processors the CPU time alone is about 100 min,
inside CI's 120 min stop but not by much.

## Files

`xschem/` the leaf cells: core, startup, supmon, mirrors, preamp and latch are wired xschem
schematics, the source of their netlists; the regular arrays trim and rcal are typed out by
`scripts/spice2sch.py` from `xschem/src/`, which `scripts/gen_resistors.py` writes.
`spice/gannet_bias.spice` the hand-written top level. `layout/` the Magic Tcl scripts of the
drawn cells (core, startup, mirrors; `make` writes their GDS into build/gds, and
`scripts/rhigh_marks.py` then adds the nSD and EXTBlock layers that Magic leaves off the kit's
rhigh resistors, by the kit's own Magic rules, without which LVS sees no resistor); `signoff/CELL.toml`
signs each off, with the corners of `signoff/drawn/corners.toml`. `rtl/sar.sv` the logic,
`scripts/synth/` its synthesis and SPICE typing, `tb/` its Icarus benches and its d_cosim wrapper,
`flow/` its OpenROAD flow (configuration, SDC, the flow's hooks, the per-corner timing script).
`model/gannet_bias.va` the Verilog-A model (OpenVAF). `benches/` the ngspice decks and the
command benches: the whole circuit (`benches/whole.tcl`), the model's fit and agreement
(`benches/model.tcl`) and the logic's bench around the model (`benches/logic.tcl`); `scripts/`
the Tcl post-processing (among it `scripts/model_fit.tcl`, `scripts/yield.tcl`,
`scripts/logic_post.tcl`, `scripts/flow_post.tcl` and `scripts/curves.tcl`), the gnuplot scripts
of the datasheet's curves (`scripts/plots/`) and `scripts/rules.py`, the project's own measure of
LU.b and the wide-line spacing; `tests/` the tcltest cases, `tests/rules_test.py`, and in
`tests/faults/` the planted faults (the supply monitor's tap, the start-up's tie strip, a trim
segment a unit short, which the model bench's fit shows, the search's last decision ignoring
cmp, which the logic's bench around the model catches, and the unknown logic output of `make
unknown-test`). `signoff/` the configurations, the locked limits, the crossings configuration
and the pending list. `doc/` the datasheet (datasheet.md) with its curves (curve_*.png), the
design review table (design_review.rst), the design notes and the layout pictures
(layout_*.png).
