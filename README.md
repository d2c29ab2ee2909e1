# gannet-bias

A self-calibrating bias generator on IHP SG13G2 (sg13_lv devices, 1.08-1.32 V, -40 to 85 C) for
the analog peripherals of a low-power microcontroller. A weak-inversion self-biased cascode core
(a 1:16 beta multiplier whose NMOS cascodes are biased from the loop's own diode-connected
devices) starts on its own through a two-stage start-up (a strong injector during the ramp, then
fully off; a weak always-on injector into the 1x diode stack). A power-on reset holds the logic
in its reset state from the supply's ramp until the core runs and the supply is in range, so en
may be tied to the supply. At power-up a 5-bit
successive-approximation search trims the core resistor until a scaled copy of the current,
across a calibration resistor R_cal of the same rhigh unit, equals VREF (0.4 V). The code is then
held: four NMOS sinks and two PMOS sources keep their current through sleep with VREF and the
clock off.

The outputs are 1 uA at typical and track VREF over R_cal, not a fixed current: each is
VREF / R_cal, scaled by (1 - LSB/2), with R_cal the kit's value of the calibration resistor at
the corner and temperature (the calibration copy, always on, carries VREF / R_cal). In the CI run
below R_cal was 400, 580 and 264 kOhm and the sinks carried 0.993 uA at tt, 0.683 uA at
slow_cold and 1.519 uA at fast_hot (extracted core, start-up and mirror bank). The core itself runs 1 uA a branch at tt. A system that needs a current
independent of the resistor's process and temperature must scale for it.

```
 vdd ─┬────────────┬────────────────────────┬───────────────────────────┐
 en ─►│ startup    │ inj                    │ pb                        │
      │ strong +   ├─────►┌──────────┐  pb  ┌┴─────────────────────────┐ │
      │ weak inj.  │ sense│ core     ├─────►│ mirrors: 2 PMOS sources, ├─┼─► isrc[1:0]
      └──┬─────────┘◄─────┤ K = 16,  │      │ cal copy, nref, 4 cas-   ◄─┼── isnk[3:0]
         │ okc            │ NMOS cas-│      │ coded NMOS sinks         │ │
  ┌──────┴─────┐ vref     │ coded    │      └──┬───────────────────────┘ │
  │ supmon:    │◄──       └────┬─────┘         │ ical (always on)        │
  │ okc and    │                │ rs       ┌────┴────┐ vc ┌────────┐  ┌───┴──────┐
  │ vdd > 1.02 │           ┌────┴─────┐    │ rcal    ├───►│ preamp ├─►│ latch    ├─ cmp
  └──────┬─────┘           │ trim 5 b │    └─────────┘    └───▲────┘  └───▲──────┘
         │ ok              └────▲─────┘              vref ────┘   strobe  │
 clk, ovr_en, trim_ovr ──►[ sar: SystemVerilog on sg13g2 stdcells ]──► code[4:0], done, cal_en
```

## Use

- `make sim` runs the main job: the whole circuit at typical on transistors, with the logic
  event-driven through ngspice's d_cosim (kit buffers on transistors at every crossing), and
  prints the done time, the held code and each output's error 0.1 us after done (76 s on this
  machine, nothing else running, 2026-12-26, commit b5d4777 plus docs).
- `make test` is what CI runs: it builds everything from source (netlists, the logic, the GDS of
  the drawn cells), checks the typed-out files against their generators, runs the Tcl tests, the
  rule script's drawn cases, the logic's Icarus benches and the d_cosim unknown-output test, then
  `signoff run` on every configuration in signoff/.

The other targets, the power-up as the benches run it, the logic's flow and its bench around the
model are in [gannet-bias: using and running the project](doc/use.md); the pins, the power-up
sequence and the curves are in [gannet-bias: datasheet](doc/datasheet.md).

## Results

Runs on this machine on 2026-12-27 (earlier figures of 2026-12-26 where the row says so):
- **CI**: `signoff run signoff/gannet.toml` inside `.ci/run` on a clean clone of commit 680e2c1
  (empty HOME), the first with the power-on reset; rows whose figures it moved are marked
  "(680e2c1)"; every other row's figures were read against its table and are the same at the
  digits quoted (the lines of held code, R_cal and the sink and source currents, which are no
  rows, were not re-read: they are the run of b5d4777). Core, startup and mirrors are simulated from their C-only extraction (the layout
  keys in signoff/gannet.toml), the other cells from the schematic. signoff's own table labels
  these rows "met on the schematic"; the netlists in each run's folder (cells.spice) are the
  extracted ones. The clean-clone runs of 8fd97da (2026-12-27; the benches' step limits and the
  kit-cell logic's charge tolerance, design notes 63) print the same figures at the digits
  quoted in this table, but bridge_dev, which they give as 1.0e-5 % at tt and 0 at the other
  corners (1.5e-5 % at slow_cold in the run of b5d4777); signoff's own table of 5 digits moved
  in the figures that design notes 63 lists, each row still met.
- **make yield**: the calibration yield on the Verilog-A model (sources of commit 582257f; below,
  and the datasheet).

The schematic column of earlier rounds (a `sim --schematic` run of 5da32c9) is left out: its
cells are not those of this design. The schematic figures met while designing the quiet
calibration path are in the design notes (56 to 62).

Triplets are tt / slow_cold / fast_hot. Rows marked "project" are the project's own, in
signoff/gannet.toml; the others are the specification's locked limits.

| row (limit) | extracted (CI) | bench |
|---|---|---|
| calibration: done after the supply passes 1.08 V (100 us) | 69.0 / 69.0 / 67.0 us (680e2c1; tt was 67.0: the power-on reset lets go just after the clock edge that saw ok) | whole, logic on kit transistors (to done) |
| held code (16 nominal) | 17 / 7 / 24 | whole |
| R_cal (the kit's value, mismatch off) | 400.2 / 580.2 / 263.7 kOhm | whole |
| sink current 0.1 us after done (absolute) | 0.993 / 0.683 / 1.519 uA | whole |
| source current 0.1 us after done (absolute) | 0.990 / 0.683 / 1.509 uA | whole |
| function_tt, function: worst output error 0.1 us after done (4%) | 0.95 / 0.90 / 0.54 % | whole |
| accuracy: worst error in sleep, VREF 0 V, clock stopped (4%) | 0.95 / 0.90 / 0.54 % | whole, d_cosim deck |
| accuracy_mismatch: worst of 10 samples at tt (4%; stretch 3%) | 1.32 % (0.32 to 1.32; 680e2c1: the cell por's devices shift the draws, 1.90 % before) | whole, d_cosim |
| accuracy_slow_cold: worst of 5 samples (4%, project) | 1.35 % (0.37 to 1.35; 680e2c1, 2.50 % before) | whole, d_cosim |
| line: 1.08 to 1.32 V at the held code (2%) | 0.74 / 0.95 / 1.06 % | whole, d_cosim deck |
| quiescent, outputs excluded (5 uA, typical only) | 4.46 uA (680e2c1): 4.443 in sleep through d_cosim and the logic's 0.018; 4.41 before the power-on reset, whose pull-up draws about 50 nA | whole |
| quiescent_corners: the other corners (reported, project) | 3.03 uA at slow_cold, 7.77 uA at fast_hot (680e2c1) | whole |
| cal_kick: the outputs' largest move at cal_en falling after the search, 2 us, 20 ns filter (0.5 LSB, project) | 0.016 / 0.011 / 0.020 LSB | whole, logic on kit transistors |
| cal_kick_peak: the same unfiltered, a spike some tens of ps wide (reported, project) | 2.3 / 1.7 / 2.7 % (680e2c1, the kit-transistor run's 20 ns step limit) | whole |
| kick_rise, kick_fall: the same at each cal_en edge, cal_en driven, code 16 (0.5 LSB, project) | 0.028 / 0.042 / 0.020 LSB; 0.015 / 0.020 / 0.013 LSB (fall at fast_hot 0.0135, 680e2c1) | kick |
| bridge_dev: d_cosim against kit transistors, any output at done (0.1%, project) | 3.0e-5 / 2.9e-5 / 6.6e-5 % (680e2c1) | whole |
| bridge_code: held code, d_cosim against kit transistors (0, project) | 0 / 0 / 0 | whole |
| modes at tt, through d_cosim (project): VREF absent: code, done | 31, 1 | modes |
| modes: en pulsed after sleep, VREF valid: code change, done | 0, 1 | modes |
| modes: override mid-search: code - trim_ovr, done | 0, 1 | modes |
| modes: override left: code, done (until en is cycled) | 16, 0 | modes |
| ramp_accuracy: 1 ms ramp at fast_hot, en tied to the supply (4%, project) | 1.40 %, code 24, first strobe at 1.039 V, done 18.8 us after 1.08 V; en read high from time zero, the reset from por_n | ramp case (the whole bench at fast_hot), d_cosim |
| por_reset_state: 1 us ramp, en tied to the supply through 1 kOhm, logic on kit-cell transistors, 8 samples at tt: the logic in its reset state, por_n released, 5 us after the supply passes 1.08 V (0, project) | 0 in every sample (680e2c1); 6 of 8 off it before the mend (sim, the same samples) | por_state |
| por_calibration, por_accuracy: the same run to done (100 us, 4 %; record `make por`, signoff/records/por.toml, not in CI) | done 68.106 us in every sample, codes 16 and 17, worst output 0.36 to 1.34 % (make por on 2fe91f7, 19 min 23 s, 128 CPU-min); before the mend 3 of 8 never raised done | por (record) |
| supply_monitor: threshold at VREF 0.4 V (1.0 to 1.07 V, project) | 1.020 / 1.021 / 1.016 V | supmon |
| supply_monitor_vref_high: threshold at VREF 0.42 V (at most 1.08 V, project) | 1.071 / 1.072 / 1.067 V; 10 samples at slow_cold 1.068 to 1.075 V | supmon |
| supply_monitor_vref_low: threshold at VREF 0.38 V (at least 0.955 V, project) | 0.969 / 0.970 / 0.965 V; 10 samples at fast_hot 0.961 to 0.967 V | supmon |
| vref_calibration, vref_accuracy: at 1.08 V, VREF 0.38 / 0.42 V, slow_cold and fast_hot (100 us, 4%, project) | done 69.0 us at slow_cold, 67.0 us at fast_hot; 0.12 / 0.53 % (codes 9 / 4) at slow_cold, 1.61 / 0.96 % (codes 28 / 20) at fast_hot | powerup, d_cosim |
| brownout_code, brownout_restart: 0.9 V for 3 us over the 4th strobe, slow_cold (code as without the dip; more than 5 strobes, project) | code 7 (difference 0), 9 strobes | brownout, d_cosim |
| brownout_accuracy (4%, project); brownout_done (reported) | 0.90 %; done 113.0 us after 1.08 V (69.0 without the dip) | brownout, d_cosim |
| startup_time, 1 us ramp; the 1 ms ramp gives 0 (20 us) | 0.86 / 0.68 / 0.94 us | startup |
| startup_zero (1000 us) | 1.87 / 2.37 / 1.38 us | restart |
| compliance, 0.35 to 0.8 V (2%) | 0.21 / 0.17 / 0.23 % | compliance |
| matching, sigma sink/sink, 30 samples at tt (1%) | 0.41 % | match |
| matching_sources, 30 samples at tt (1%) | 0.35 % | match |
| matching_slow_cold, sinks / sources, 30 samples (1%, project) | 0.57 / 0.46 % | match |
| code_margin: code over 30 samples at slow_cold and fast_hot (2 to 29, project) | 6 to 25 | match |
| stability: overshoot after a 2% step at rs (10%) | 0.000005 / 0 / 0 % | stability |
| settling: 0.1 LSB after a 16-LSB code step, slow_cold (6 us, project) | 5.63 us | codestep |
| code_step_kick (0.25 LSB, project) | 0.065 / 0.072 / 0.065 LSB | codestep |
| weak injector at 1.32 V (50 nA, project) | 23.6 / 14.7 / 37.6 nA | injector |
| weak injector's move, 1.08 to 1.32 V (10%, project) | 8.6 / 9.3 / 8.6 % | injector |
| strong injector, core off (1 uA, project) | 8.75 / 9.45 / 8.21 uA | injector |
| strong injector's leakage, core running (1 nA, project) | 0.014 / 0.0034 / 0.058 nA | injector |
| comparator offset, sigma of 30 samples at tt (reported) | 0.32 mV | offset |
| drift -40 to 85 C at the held code (reported) | 28 / 77 / 45 % | drift |
| model_agreement: the model's calibrated outputs against the transistors' (3%) | 0.22 / 1.10 / 0.24 % | model (model and extracted transistors) |
| trim_dnl: worst code step against the fitted law (0.5 LSB, project) | 0.07 / 0.14 / 0.13 LSB | model |
| calibration yield, 1000 draws a corner over mismatch and -40..85 C (make yield, not in CI) | 100 % within 4 % and 3 % at each corner; worst 1.98 / 2.56 / 2.14 % | model |
| logic_bench: failures of the logic's bench around the model (0) | 0 of 24 cases | logic (RTL through d_cosim, model) |
| logic_reset: unknown outputs after reset (0) | 0 (RTL and netlist) | reset (Icarus) |
| flow_setup, flow_hold: worst slack at slow and fast, 5% derate (0 ns) | 498.8 ns (slow), 0.129 ns (fast) (680e2c1, with por_n) | flow (routed, OpenRCX) |
| flow_route: routing and DRC violations (0) | 0 (global density rules left out, below) | flow |
| own rule script on the drawn cells: LU.b and wide-line spacing (0 each, project) | 0 violations in 18 counts | rules |
| stray labels: labels other than the ports' on metal in the top cell (0 each, project) | 0 / 0 / 0 (core, startup, mirrors) | rules |
| drawn cells: DRC, LVS, C-only extraction (signoff/core.toml, startup.toml, mirrors.toml) | SIGNOFF PASS each | - |

The CI run ends SIGNOFF PASS for gannet and for each drawn cell's configuration (core, startup,
mirrors): every row is met, and the six planted faults are caught: supmon_tap (the divider's
lengths swapped) by supply_monitor, trim_short_segment by trim_dnl, sar_lsb_ignores_cmp by
logic_bench, sar_restart_ignored (the search deaf to a dip) by brownout_restart,
preamp_tail_on_pb (the preamp's tail mirrored from pb, so that cal_en's edges kick the outputs)
by kick_rise and, in signoff/startup.toml, startup_no_tie by the kit's DRC (LU.b).
signoff/pending lists no row of the specification; it holds the design review's open findings
on the re-calibration on wake (DR-14 to DR-17) and the cells of the fifth stage (the power-on
reset among them), none built yet.
The drift row is reported, not bound: the trim is made once, at the temperature of power-up, so
the outputs move by that much if the temperature moves afterwards; a system that needs less
recalibrates by cycling en.

**The power-on reset** (review RV-11, design notes 64 to 66): en alone used to reset the logic,
so with en tied to the supply the flops kept the state the ramp left them in (a run of 8
mismatch samples with the logic on kit-cell transistors: 3 never raised done; 6 of 8 off their
reset state 5 us after the supply passed 1.08 V). The cell por holds every flop in reset (por_n
joins en) from the ramp until ok, and again when the supply falls below about 0.7 to 0.85 V or
the core stops. CI holds the logic's state in those 8 samples (por_reset_state); the run to done
over them is the record `make por` (rows por_calibration and por_accuracy of
signoff/records/por.toml), 2 CPU-hours, too long for CI. The d_cosim ramp case reads en high from
time zero, so its reset is por_n and no longer the simulator's first edge.

**The quiet calibration path** (design review DR-13, design notes 56 to 62): nothing on pb or
the sinks' lines switches with cal_en. The calibration copy stays on: eight core cells as four
series strings, two cells' current into rcal of 161 units (one cell into four times rcal, as
first planned, left the search's settling at 6.13 us against 6). The preamp's and the supply
monitor's tails mirror from their own bias line (cbias), and the nref feed carries 1 uA in
place of 2 to keep the quiescent current within 5 uA at tt. cal_en falls 4 cycles after the last
decision, when the last code step has settled, and done 4 cycles after it (8 were needed while
the switched copy kicked pb). The accuracy budget for this copy, with the samples, is in
[gannet-bias: accuracy budget](doc/accuracy.md).

The model behind the model_agreement, trim_dnl and calibration yield rows, its fit at each
corner and the yield record are in [gannet-bias: datasheet](doc/datasheet.md), sections The
model and Calibration yield (model). The flow's 13 global density items (Metal1 to 5, Activ,
GatPoly on a 105.1 um block) are chip-level rules that the chip's fill settles: flow_route's count
leaves them out, and `make flow-figures` prints them on every run. Their details, and the cases
of the logic's bench around the model, are in [gannet-bias: using and running the
project](doc/use.md), sections The logic's flow and The logic's bench around the model.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, besides xschem,
ngspice, Yosys, Icarus Verilog, Magic, tclsh, python3 with the klayout module, patch and the IHP
SG13G2 kit under PDK_ROOT, OpenVAF for the Verilog-A model, and for the logic's flow OpenROAD,
the OpenROAD flow scripts (ORFS) under FLOW_HOME, the KLayout program (also for `make plots`)
and GNU time; gnuplot draws the datasheet's curves (not in CI). Only a signoff run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

Time of CI, `.ci/run` on a clean clone with an empty HOME on this machine's 8 processors
(`/usr/bin/time -v`, user and system time added):
- **680e2c1** (the power-on reset, 2026-12-27): 27 min 49 s and 160.6 CPU-minutes (9567 s user,
  68 s system), `make test` 1667 s; SIGNOFF PASS on every configuration, spec 78 of 78, faults
  5 of 5. Two scratch runs of the whole deck on kit-cell transistors (slow_cold) ran beside it
  for its first 24 minutes, so its time is high by some part. The run of 8b2a167 before it (the
  kit-cell decks still at 100 ns, the slow_cold one voided at 70 us, design notes 67) took
  23 min 29 s and 150.3 CPU-minutes, nothing beside it. New in this round: the row
  por_reset_state, 8 runs of about 100 s of CPU each; the run to done over the same samples is
  the record `make por` (128 CPU-minutes), which would take CI past its 180 CPU-minute bound
  and, on 2 processors, past its 120-minute stop.
- **8fd97da** (the previous round's benches), nothing else running: 28 min 50 s and 160.8 CPU-minutes (9569 s user, 79 s
  system), then 27 min 40 s and 158.6 CPU-minutes (9444 s user, 75 s system); SIGNOFF PASS on
  every configuration in each, spec 77 of 77, faults 5 of 5. The same benches in two runs a
  little earlier (191e28f, b1b2a3c: the held-code search's last reset and signoff's cores
  apart): 24 min 13 s and 147.2 CPU-minutes, 26 min 49 s and 147.5 CPU-minutes.
- **Where the time goes** (process accounting by `scripts/cputime.py`, run of 8fd97da at 02:00):
  the three decks with the logic on kit-cell transistors 2627 s, the 15 mismatch samples of the
  whole bench 1469 s, the 90 match runs 948 s, the planted faults' reruns 790 s, the 1 ms ramp
  637 s, offset 450 s, the kick bench 415 s, modes 406 s, powerup 355 s; the kit-cell decks (16
  to 17 min each) set the wall time.
- **What was cut** (design notes 63), against 2ae080f's run beside this round's scratch runs
  (229 CPU-minutes): step limits where the circuit rests (the held-code benches 1 us, the supply
  monitor 200 ns, the 1 ms ramps 200 and 500 ns, the whole and mode decks 100 ns): match 2063 to
  948 s, supply monitor 603 to 253 s, start-up 335 to 113 s, ramp 909 to 637 s; the held-code
  search sets its bits by alter, without a re-parse, and starts its operating points with gmin
  stepping (noopiter); the kit-cell logic at chgtol=1e-15 in place of 1e-16: 4115 to 2627 s.
  Every row, corner and sample count is as it was; the figures that moved in signoff's table (5
  digits) are listed in design notes 63.
- **Not met: the 150 CPU-minute target.** A run of 7d345f0 (the same benches; docs since) took
  25 min 15 s and 156.7 CPU-minutes. The two runs of 8fd97da took 160.8 and 158.6
  CPU-minutes; the same benches took 147.2 and 147.5 an hour earlier (191e28f, b1b2a3c), most parts
  5 to 15 % shorter then. Each run is inside the CI budget of 180 CPU-minutes and the 30-minute
  aim, above the 100 CPU-minute aim; on 2 processors the CPU time alone is about 80 min of CI's
  120-minute stop.
- Before (2ae080f, the runs of its sources on 2026-12-26): 23 min 44 s to 29 min 11 s and 160 to
  197 CPU-minutes; the round before (a65b533) 21 min 51 s and 151 CPU-minutes.

The time of each part and each deck, the method, and the earlier clean-clone runs are in
[gannet-bias: using and running the project](doc/use.md), section Time of a CI run.

## Files

- `xschem/` the leaf cells (xschem schematics; trim and rcal typed out by script);
  `spice/gannet_bias.spice` the hand-written top level; `layout/` the Magic Tcl scripts of the
  drawn cells (core, startup, mirrors).
- `rtl/sar.sv` the logic; `tb/` its Icarus benches and d_cosim wrapper; `flow/` its OpenROAD flow.
- `model/gannet_bias.va` the Verilog-A model (OpenVAF).
- `benches/` the ngspice decks and the command benches; `scripts/` the generators, the Tcl
  post-processing and `scripts/cputime.py` (a CI run's CPU time by part); `tests/` the tests and, in `tests/faults/`, the planted faults.
- `signoff/` the configurations, the locked limits, the crossings configuration and the pending
  list.
- `doc/` the datasheet, the accuracy budget, the design notes, the design review table, the use of
  the project and the pictures.

Each folder in detail: [gannet-bias: using and running the project](doc/use.md), section Files.
