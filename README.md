# gannet-bias

A self-calibrating 1 uA bias generator on IHP SG13G2 (sg13_lv devices, 1.08-1.32 V, -40 to
85 C) for the analog peripherals of a low-power microcontroller. A weak-inversion self-biased
cascode core (a 1:16 beta multiplier whose NMOS cascodes are biased from the loop's own
diode-connected devices) starts on its own through a two-stage start-up (a strong injector during
the ramp, then fully off; a weak always-on injector into the 1x diode stack). At power-up a 5-bit
successive-approximation search trims the core resistor until a scaled copy of the current,
across a calibration resistor of the same rhigh unit, equals VREF (0.4 V). The code is then held:
four NMOS sinks and two PMOS sources keep their 1 uA through sleep with VREF and the clock off.

```
 vdd ─┬────────────┬────────────────────────┬───────────────────────────┐
 en ─►│ startup    │ inj                    │ pb                        │
      │ strong +   ├─────►┌──────────┐  pb  ┌┴─────────────────────────┐ │
      │ weak inj.  │ sense│ core     ├─────►│ mirrors: 2 PMOS sources, ├─┼─► isrc[1:0]
      └──┬─────────┘◄─────┤ K = 16,  │      │ cal copy, nref, 4 cas-   ◄─┼── isnk[3:0]
         │ ok             │ NMOS cas-│      │ coded NMOS sinks         │ │
         │                │ coded    │      └──┬───────────────────────┘ │
         │                └────┬─────┘         │ ical (cal_en)           │
         │                     │ rs       ┌────┴────┐ vc ┌────────┐  ┌───┴──────┐
         │                ┌────┴─────┐    │ rcal    ├───►│ preamp ├─►│ latch    ├─ cmp
         │                │ trim 5 b │    └─────────┘    └───▲────┘  └───▲──────┘
         │                └────▲─────┘              vref ────┘   strobe  │
 clk, ovr_en, trim_ovr ──►[ sar: SystemVerilog on sg13g2 stdcells ]──► code[4:0], done, cal_en
```

## Results

All figures are from the schematic (runs made before core, startup and mirrors were drawn).
"Sign-off run" is `signoff run signoff/gannet.toml` as the CI run (`.ci/run` on a clean clone) made it on this machine on
2026-12-25; "sim" is `signoff sim signoff/gannet.toml BENCH --corner C` (with `--samples 30`
where samples are named), the same decks as the sign-off run. The whole-bench rows marked sim
are from the runs after the 8-cycle settling wait was added to the logic (done at the 34th edge
after ok), with `--samples 0`. The CI run prints every row at every corner; `signoff/pending` lists what is not met or not
built, with its figure and reason.

| row (limit) | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| function_tt: worst output error 0.1 us after done (4%) | 0.57% | - | - | whole, logic on kit transistors; sim |
| function: the same at every corner (4%) | 0.57% | 0.51% | 0.88% | whole, logic on kit transistors; sim |
| calibration: done after the supply passes 1.08 V (100 us) | 67.0 us | 67.0 us | 67.0 us | whole, logic on kit transistors; sim |
| held code (5 bits, 16 nominal) | 16 | 2 | 29 | whole, logic on kit transistors; sim |
| accuracy: worst error in sleep, VREF 0 V, clock stopped (4%) | 0.57% | 0.50% | 0.88% | whole, logic on kit transistors; sim |
| accuracy_mismatch: worst of 10 samples (4%) | 1.64% | - | - | whole (then all on kit transistors); sign-off run before the settling wait |
| line: 1.08 to 1.32 V at the held code (2%) | 0.78% | 1.05% | 1.42% | whole, logic on kit transistors; sim |
| quiescent, outputs excluded (5 uA, typical only) | 3.29 uA | 2.27 uA | 5.81 uA | whole, logic on kit transistors; sim |
| bridge_dev: d_cosim run against the kit-transistor run, any output (0.1%, project row) | 0% | 0.000015% | 0.000065% | whole; sim |
| bridge_code: held code, d_cosim against kit transistors (0, project row) | 0 | 0 | 0 | whole; sim |
| done time, d_cosim against kit transistors (reported) | 0.42 ns | 0.01 ns | 0.63 ns | whole; sim |
| modes: VREF absent at en rising: code (31), done (1) | 31, 1 | - | - | modes, d_cosim; sim |
| modes: en pulsed after sleep, VREF valid: code change (<= 1), done (1) | 0, 1 | - | - | modes, d_cosim; sim |
| modes: override mid-search: code - trim_ovr (0), done (1) | 0, 1 | - | - | modes, d_cosim; sim |
| modes: override left: code (16), done (0) until en is cycled | 16, 0 | - | - | modes, d_cosim; sim |
| ramp_accuracy: 1 ms ramp, en tied to the supply, 0.1 us after done (4%, project row) | - | - | 11.7% (unmet: pending) | ramp, d_cosim; sim |
| startup_time, 1 us / 1 ms ramp (20 us) | 3.44 / 0 us | 4.46 / 0 us | 2.05 / 0 us | startup; sign-off run |
| startup_zero (1000 us) | 3.48 us | 4.48 us | 1.87 us | restart; sign-off run |
| compliance, 0.35 to 0.8 V (2%) | 0.21% | 0.15% | 0.23% | compliance; sign-off run |
| matching, sigma sink/sink, 30 samples (1%) | 0.44% | 0.61% | 0.33% | match; sign-off run (tt), sim (others) |
| matching_sources, sigma, 30 samples (1%) | 0.47% | 0.62% | 0.37% | match; as above |
| stability: overshoot after a 2% step at the resistor node (10%) | 0% | 0% | 0.0009% | stability; sign-off run |
| comparator offset, sigma of 30 samples (reported) | 0.32 mV | 0.30 mV | 0.44 mV | offset; sign-off run (tt), sim (others) |
| drift -40 to 85 C at the held code (reported) | 36.5% | 102% | 51% | drift; sign-off run |

The trim range is nearly used up at the extreme corners (codes 1-3 at slow_cold and 29-31 at
fast_hot over 30 samples of the match bench): the project's code-margin row is pending.

## Use

- `make sim` runs the main job: the whole circuit at typical on transistors, with the logic
  event-driven through ngspice's d_cosim (kit buffers on transistors at every crossing), and
  prints the done time, the held code and each output's error 0.1 us after done. The sign-off
  run's `whole` bench runs the same deck with the logic on kit-cell transistors too, and holds
  the two to the same code and within 0.1% (rows bridge_code, bridge_dev).
- `make test` passes the tests: it builds everything from source, checks the typed-out files
  against their generators, runs the Tcl tests, the logic's Icarus benches and the d_cosim
  unknown-output test, then `signoff run` on every configuration in signoff/.

The project needs `signoff`, the sign-off command installed on this machine, besides xschem,
ngspice, Yosys, Icarus Verilog, Magic, tclsh and python3 and the IHP SG13G2 kit under PDK_ROOT
(KLayout for `make plots`). Only a
signoff run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

Wall times measured on this machine (8 processors): `make sim` (the d_cosim deck at tt) took
1 min 56 s in the worktree, with one other whole-bench run and other users' simulations on the
machine. In one `signoff sim signoff/gannet.toml whole --corner tt --samples 0 -j 1`, the deck
with the logic on kit-cell transistors took 934.0 s wall and 931.7 s of CPU, the same deck
through d_cosim 111.8 s wall and 111.4 s of CPU (benches/whole.tcl times each; a mismatch sample
runs the second alone). The runs below are from before the whole bench became a command bench:
`make sim` on a clean clone took 11 min 10 s (the whole bench at tt on the KLU solver, nothing
else running). Before KLU was chosen, `ngspice
-b` of the same tt deck took 8 min 8 s alone, 85% of it in the 51 us of calibration with the logic
switching on kit transistors; whether KLU is slower at tt when run alone was not looked into. With
the three corners at once (`signoff sim signoff/gannet.toml whole --corner C --samples 0 -j 1`) the
runs took 778 s tt, 785 s slow_cold, 751 s fast_hot. The whole CI run (`.ci/run` on a clean clone,
empty HOME) took 27 min 4 s, `make test` 1621 s of it (185 min of CPU).

## Files

`xschem/` leaf cells (core, startup, trim, rcal and mirrors are typed out by
`scripts/spice2sch.py` from the hand-written SPICE in `xschem/src/`, trim and rcal sources by
`scripts/gen_resistors.py`; preamp and latch are drawn in xschem), `spice/gannet_bias.spice` the
hand-written top level, `rtl/sar.sv` the logic, `scripts/synth/` its synthesis and SPICE typing,
`tb/` its Icarus benches and its d_cosim wrapper, `benches/` the ngspice decks and the
whole-circuit command benches (`benches/whole.tcl`), `scripts/` the Tcl post-processing,
`tests/` its tcltest cases (and in `tests/faults/` the planted bug of `make unknown-test`), `signoff/` the configuration, the locked limits and the pending list,
`docs/` the review table and design notes.
