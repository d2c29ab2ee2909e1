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
and mirror bank). The core itself runs 1 uA a branch at tt. A system that needs a current
independent of the resistor's process and temperature must scale for it.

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
  │ vdd > 1.02 │           ┌────┴─────┐    │ rcal    ├───►│ preamp ├─►│ latch    ├─ cmp
  └──────┬─────┘           │ trim 5 b │    └─────────┘    └───▲────┘  └───▲──────┘
         │ ok              └────▲─────┘              vref ────┘   strobe  │
 clk, ovr_en, trim_ovr ──►[ sar: SystemVerilog on sg13g2 stdcells ]──► code[4:0], done, cal_en
```

## Use

- `make sim` runs the main job: the whole circuit at typical on transistors, with the logic
  event-driven through ngspice's d_cosim (kit buffers on transistors at every crossing), and
  prints the done time, the held code and each output's error 0.1 us after done (2 min 43 s on
  this machine, other jobs running).
- `make test` is what CI runs: it builds everything from source (netlists, the logic, the GDS of
  the drawn cells), checks the typed-out files against their generators, runs the Tcl tests, the
  rule script's drawn cases, the logic's Icarus benches and the d_cosim unknown-output test, then
  `signoff run` on every configuration in signoff/.

The other targets, the power-up as the benches run it, the logic's flow and its bench around the
model are in [gannet-bias: using and running the project](doc/use.md); the pins, the power-up
sequence and the curves are in [gannet-bias: datasheet](doc/datasheet.md).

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

The model behind the model_agreement, trim_dnl and calibration yield rows, its fit at each
corner and the yield record are in [gannet-bias: datasheet](doc/datasheet.md), sections The
model and Calibration yield (model). The flow's global density rules, left out of flow_route's
count, and the cases of the logic's bench around the model are in
[gannet-bias: using and running the project](doc/use.md), sections The logic's flow and The
logic's bench around the model.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, besides xschem,
ngspice, Yosys, Icarus Verilog, Magic, tclsh, python3 with the klayout module, patch and the IHP
SG13G2 kit under PDK_ROOT, OpenVAF for the Verilog-A model, and for the logic's flow OpenROAD,
the OpenROAD flow scripts (ORFS) under FLOW_HOME, the KLayout program (also for `make plots`)
and GNU time; gnuplot draws the datasheet's curves (not in CI). Only a signoff run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

Time, from the clean-clone CI run on 8 processors (c503cc1, `.ci/run` with an empty HOME):
28 min 45 s of wall time and 204 CPU-minutes. The time of each part and of each deck, and the
earlier clean-clone runs, are in [gannet-bias: using and running the project](doc/use.md),
section Time of a CI run.

## Files

- `xschem/` the leaf cells (xschem schematics; trim and rcal typed out by script);
  `spice/gannet_bias.spice` the hand-written top level; `layout/` the Magic Tcl scripts of the
  drawn cells (core, startup, mirrors).
- `rtl/sar.sv` the logic; `tb/` its Icarus benches and d_cosim wrapper; `flow/` its OpenROAD flow.
- `model/gannet_bias.va` the Verilog-A model (OpenVAF).
- `benches/` the ngspice decks and the command benches; `scripts/` the generators and the Tcl
  post-processing; `tests/` the tests and, in `tests/faults/`, the planted faults.
- `signoff/` the configurations, the locked limits, the crossings configuration and the pending
  list.
- `doc/` the datasheet, the design notes, the design review table, the use of the project and the
  pictures.

Each folder in detail: [gannet-bias: using and running the project](doc/use.md), section Files.
