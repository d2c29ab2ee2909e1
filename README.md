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
carried 0.996 uA at tt, 0.693 uA at slow_cold and 1.517 uA at fast_hot (extracted core, start-up
and mirror bank). A system that needs a current independent of the resistor's process and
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
at every corner (CI run). Code 0 or 31 with done = 1 means the search ran out of range (VREF
absent or out of specification); done = 0 means no calibration has completed. en low powers down
and clears; en high again recalibrates.

## Results

Two runs on this machine on 2026-12-25, both on commit d788a01:
- **CI**: `signoff run signoff/gannet.toml` inside `.ci/run` on a clean clone (empty HOME). Core,
  startup and mirrors are simulated from their C-only extraction (the layout keys in
  signoff/gannet.toml), the other cells from the schematic. signoff's own table labels these rows
  "met on the schematic"; the netlists in each run's folder (cells.spice) are the extracted ones.
- **sim --schematic**: `signoff sim signoff/gannet.toml startup restart whole compliance match
  stability supmon codestep injector modes ramp offset drift --schematic --samples 0 -j 8`: every
  cell from its schematic, the same decks, no mismatch samples.

Triplets are tt / slow_cold / fast_hot. Rows marked "project" are the project's own, in
signoff/gannet.toml; the others are the specification's locked limits.

| row (limit) | schematic (sim --schematic) | extracted (CI) | bench |
|---|---|---|---|
| calibration: done after the supply passes 1.08 V (100 us) | 67.0 / 67.0 / 67.0 us | 67.0 / 67.0 / 67.0 us | whole, logic on kit transistors |
| held code (16 nominal) | 16 / 6 / 23 | 16 / 6 / 23 | whole |
| sink current 0.1 us after done (absolute) | - | 0.996 / 0.693 / 1.517 uA | whole |
| source current 0.1 us after done (absolute) | - | 0.992 / 0.694 / 1.506 uA | whole |
| function_tt, function: worst output error 0.1 us after done (4%) | 0.70 / 0.61 / 0.69 % | 0.69 / 0.62 / 0.69 % | whole |
| accuracy: worst error in sleep, VREF 0 V, clock stopped (4%) | 0.69 / 0.62 / 0.69 % | 0.69 / 0.62 / 0.69 % | whole |
| accuracy_mismatch: worst of 10 samples at tt (4%; stretch 3%) | not run | 1.68 % (0.52 to 1.68) | whole, d_cosim |
| accuracy_slow_cold: worst of 5 samples (4%, project) | not run | 2.09 % (0.89 to 2.09) | whole, d_cosim |
| line: 1.08 to 1.32 V at the held code (2%) | 0.79 / 1.03 / 1.43 % | 0.79 / 1.05 / 1.43 % | whole |
| quiescent, outputs excluded (5 uA, typical only) | 3.29 uA | 3.29 uA (2.30 and 5.79 uA at the other corners, not bound) | whole |
| bridge_dev: d_cosim against kit transistors, any output (0.1%, project) | 2.0e-5 / 1.4e-5 / 0 % | 2.0e-5 / 1.4e-5 / 6.6e-5 % | whole |
| bridge_code: held code, d_cosim against kit transistors (0, project) | 0 / 0 / 0 | 0 / 0 / 0 | whole |
| modes at tt, through d_cosim (project): VREF absent: code, done | 31, 1 | 31, 1 | modes |
| modes: en pulsed after sleep, VREF valid: code change, done | 0, 1 | 0, 1 | modes |
| modes: override mid-search: code - trim_ovr, done | 0, 1 | 0, 1 | modes |
| modes: override left: code, done (until en is cycled) | 16, 0 | 16, 0 | modes |
| ramp_accuracy: 1 ms ramp at fast_hot, en tied to the supply (4%, project) | 0.43 %, code 22 | 0.41 %, code 22, first strobe at 1.063 V, done 36.8 us after 1.08 V | ramp, d_cosim |
| supply_monitor: threshold (1.0 to 1.07 V, project) | 1.043 / 1.044 / 1.042 V | 1.043 / 1.044 / 1.042 V | supmon |
| startup_time, 1 us ramp; the 1 ms ramp gives 0 (20 us) | 3.41 / 4.31 / 2.01 us | 3.74 / 4.58 / 2.01 us | startup |
| startup_zero (1000 us) | 3.41 / 4.26 / 5.18 us | 3.59 / 4.46 / 5.44 us | restart |
| compliance, 0.35 to 0.8 V (2%) | 0.21 / 0.15 / 0.23 % | 0.21 / 0.16 / 0.23 % | compliance |
| matching, sigma sink/sink, 30 samples at tt (1%) | not run | 0.39 % | match |
| matching_sources, 30 samples at tt (1%) | not run | 0.35 % | match |
| matching_slow_cold, sinks / sources, 30 samples (1%, project) | not run | 0.54 / 0.48 % | match |
| code_margin: code over 30 samples at slow_cold and fast_hot (2 to 29, project) | not run | 5 to 24 | match |
| stability: overshoot after a 2% step at rs (10%) | 0 / 0.0003 / 0.0011 % | 0.0001 / 0.0004 / 0 % | stability |
| settling: 0.1 LSB after a 16-LSB code step, slow_cold (6 us, project) | 9.13 us (unmet) | 9.45 us (unmet) | codestep |
| code_step_kick (0.25 LSB, project) | 0.056 / 0.061 / 0.056 LSB | 0.050 / 0.056 / 0.051 LSB | codestep |
| weak injector at 1.32 V (50 nA, project) | 61 / 69 / 59 nA (unmet) | 61 / 69 / 59 nA (unmet) | injector |
| weak injector's move, 1.08 to 1.32 V (10%, project) | 70 / 83 / 58 % (unmet) | 70 / 83 / 58 % (unmet) | injector |
| strong injector, core off (1 uA, project) | 7.9 / 8.9 / 0.0014 uA (unmet at fast_hot) | the same | injector |
| strong injector's leakage, core running (1 nA, project) | 0.03 / 0.00004 / 1.5 nA (unmet at fast_hot) | the same | injector |
| comparator offset, sigma of 30 samples at tt (reported) | not run | 0.32 mV | offset |
| drift -40 to 85 C at the held code (reported) | 28 / 75 / 44 % | 28 / 75 / 44 % | drift |
| own rule script on the drawn cells: LU.b and wide-line spacing (0 each, project) | - | 0 violations in 18 counts | rules |
| drawn cells: DRC, LVS, C-only extraction (signoff/core.toml, startup.toml, mirrors.toml) | - | SIGNOFF PASS each | - |

The CI run ends SIGNOFF OPEN: every failing row is on `signoff/pending` with its figure and reason
(the model, the logic's bench around it and the flow, which are not built; settling; the four
injector rows). The drift row is reported, not bound: the trim is made once, at the temperature
of power-up, so the outputs move by that much if the temperature moves afterwards; a system that
needs less recalibrates by cycling en.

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

The project needs `signoff`, the sign-off command installed on this machine, besides xschem,
ngspice, Yosys, Icarus Verilog, Magic, tclsh, python3 with the klayout module, patch and the IHP
SG13G2 kit under PDK_ROOT (the KLayout program for `make plots`). Only a signoff run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

Time, from the clean-clone CI run on 8 processors (d788a01): 31 min 33 s of wall time and
162 CPU-minutes (9669 s user, 43 s system), `make test` 1891 s of it. That is over the aims of
30 min and 100 CPU-minutes. In the same run, one whole run each way, side by side at each corner
(benches/whole.tcl times each deck): with the logic on kit-cell transistors 991 / 1043 / 950 s
wall at tt / slow_cold / fast_hot, through d_cosim 154 / 150 / 148 s; a mismatch sample runs the
d_cosim deck alone (145-177 s). The kit-transistor runs are the long pole: the three of them
alone are 50 CPU-minutes.

## Files

`xschem/` the leaf cells: core, startup, supmon, mirrors, preamp and latch are wired xschem
schematics, the source of their netlists; the regular arrays trim and rcal are typed out by
`scripts/spice2sch.py` from `xschem/src/`, which `scripts/gen_resistors.py` writes.
`spice/gannet_bias.spice` the hand-written top level. `layout/` the Magic Tcl scripts of the
drawn cells (core, startup, mirrors; `make` writes their GDS into build/gds, and
`scripts/rhigh_marks.py` then adds the nSD and EXTBlock layers that Magic leaves off the kit's
rhigh resistors, by the kit's own Magic rules, without which LVS sees no resistor); `signoff/CELL.toml`
signs each off, with the corners of `signoff/drawn/corners.toml`. `rtl/sar.sv` the logic,
`scripts/synth/` its synthesis and SPICE typing, `tb/` its Icarus benches and its d_cosim wrapper.
`benches/` the ngspice decks and the whole-circuit command benches (`benches/whole.tcl`);
`scripts/` the Tcl post-processing and `scripts/rules.py`, the project's own measure of LU.b and
the wide-line spacing; `tests/` the tcltest cases, `tests/rules_test.py`, and in `tests/faults/`
the planted faults (the supply monitor's tap, the start-up's tie strip, and the unknown logic
output of `make unknown-test`). `signoff/` the configurations, the locked limits, the crossings
configuration and the pending list. `doc/` the design review table (design_review.rst), the
design notes and the pictures of the drawn cells.
