# gannet-bias: using and running the project

The runs named here are those of the README's Results: "the CI run" is `signoff run
signoff/gannet.toml` inside `.ci/run` on a clean clone of commit b5d4777 (core, startup and
mirrors from their C-only extraction, the other cells from the schematic). The main job
(`make sim`) and the tests (`make test`) are in the README; the pins, the timing diagram of the
power-up and the curves are in gannet-bias: datasheet.

## Power-up, as the benches run it

Power-up, as the logic and the whole-circuit benches run it:

1. The supply ramps. The power-on reset (por) holds the logic in its reset state from the ramp
   until the core runs and the supply monitor has let ok through, so en may rise at any time or
   be tied to the supply.
2. en rises (VREF must be valid from en rising until done).
3. The core starts.
4. The supply monitor (supmon) lets `ok` through once the core runs and vdd x 900/2292 has
   passed VREF (1.016 V at VREF 0.4 V), so that a search that en starts early on a slow ramp
   waits for the supply.
5. 2 cycles to synchronise ok, 4 cycles of settling at code 16, 5 bits of 4 cycles. ok falling
   at any time before the 5th decision is taken sends the search back to its wait (a supply
   dip), so that no decision is kept that was taken below the supply range.
6. 4 cycles for the last code step to settle, the comparator still on; then cal_en falls,
   which switches the comparator and the monitor off (the calibration copy stays on, and
   nothing on pb or the sinks' lines switches with it).
7. 4 cycles later done rises, and VREF and the clock may go.

With a 1 us ramp done rose 69.0 us after the supply passed 1.08 V at tt in the CI run of 680e2c1
(the power-on reset lets go just after the clock edge at which ok was first seen) and 67.0 us
at fast_hot; before the power-on reset, 67.0 us at tt and fast_hot in the CI
run and 69.0 us at slow_cold, where ok comes about 4 us after en (the supply monitor's tail waits
for its bias line, which follows the core) and meets the next clock edge. Code 0 or 31
with done = 1 means the search ran out of range (VREF absent or out of specification); done = 0
means no calibration has completed. en low powers down and clears; en high again recalibrates.
The datasheet's Power-up sequence gives the timing diagram of one such run, its events and what
the system must honour.

## Make targets

Besides `make sim` and `make test`:

- `make crossings` runs each block's shortest bench at the crossings (signoff/crossings/),
  outside CI.
- `make plots` draws the pictures of the drawn cells in doc/.
- `make rule-figures` prints the rule script's counts.
- `make flow` runs the logic through the OpenROAD flow into build/flow (about a minute on
  2 threads); `make flow-figures` prints its slack and violations (the flow bench); `make
  flow-plot` draws doc/layout_sar.png (below).
- `make yield` is the calibration yield on the model, a record too long for CI (36 min on this
  machine): at each corner the model bench's fit, 30 mismatch samples of the match and offset
  benches for the sigmas, and 1000 fixed-seed draws over mismatch and -40 to 85 C. Each corner's
  report goes to build/yield/CORNER/report.txt. `make yield-plots` draws the output against code
  and the yield histogram from it.
- `make por` is the power-up with en tied to the supply (1 us ramp, tt) with the logic on
  kit-cell transistors, run to done over the 8 fixed-seed samples whose state 5 us after the
  supply passes 1.08 V CI holds (row por_reset_state): rows por_calibration and por_accuracy of
  signoff/records/por.toml, a record too long for CI (about 15 CPU-minutes a sample); its table
  goes to build/records/por/spec/table.md. Its results are in the README.
- `make curves` makes the runs behind the datasheet's other curves (power-up, supply,
  temperature, compliance, start-up) into build/curves, and `make datasheet-plots` draws them
  into doc/ with scripts/curves.tcl and gnuplot.

## The logic's flow

`make flow` takes rtl/sar.sv through the kit's stock OpenROAD flow (ORFS under FLOW_HOME,
platform ihp-sg13g2; flow/config.mk, flow/constraint.sdc): synthesis by ORFS's slang front end,
floorplan, placement, the clock tree through the two kit clock gates, repair at the slow and
fast corners, routing, filler cells, metal fill, GDS and the platform's KLayout DRC deck.

`make flow-figures` then times the routed block in OpenSTA at each corner on its own and adds up
its violations. The timing uses the kit Liberty slow 1.08 V 125 C and fast 1.32 V -40 C, the
500 kHz clock, a 5% derate early and late, and the flow's OpenRCX parasitics of the routed
layout.

In the run `make flow-figures` on 2026-12-27, from an empty build/flow, with the power-on reset's
input por_n, all three flow rows were met, from the routed and extracted layout:

- 112 cells from synthesis (1722 um2) on a 105.1 um square die, 43% of the core;
- worst setup slack 498.839 ns at slow: an asynchronous input's quarter-period budget through
  the override multiplexer to code, with the output's half-period budget;
- worst hold slack 0.129 ns at fast;
- 0 violations: detailed-route DRC, antenna nets, the KLayout deck with its global density rules
  off, max slew, fanout and capacitance, 0 each.

The global density items are chip-level rules that the chip's fill settles, left out of the
violations count, printed on every run. The full deck gives 13 of them: Metal1 to 5, Activ and
GatPoly are below the kit's global minimum on a block this size; the kit states that minimum for
the whole chip, and the chip's fill sets it (design notes 48).

ORFS took 59.6 s of wall time and 71.7 CPU-seconds (57.2 s user, 14.6 s system) on 2 threads,
the timing and counts under 2 s more. The same run after `make clean all` gave the same figures
in 67.6 s (81.1 CPU-seconds), other jobs sharing the machine. `make flow-plot` draws
doc/layout_sar.png from that GDS (outlines, metal fill left out).

## The logic's bench around the model

`benches/logic.tcl` (row logic_bench, figure logic.failures) runs the search as written,
rtl/sar.sv with the kit cells' Verilog for its clock gates, event-driven in Icarus through
ngspice's d_cosim, against the Verilog-A model with the card that the model bench fitted at tt,
in one transient of 2.05 ms.

Each of 16 trim cases is its own instance of the model with the core current scaled by a factor
from 0.5 to 1.5, so the crossing of the model's equation runs from below code 0 to past code 31
(each at least 0.47 LSB from a code boundary). A case passes when the code equals the one the
model's equations give (computed in Tcl from the same card), done rises at the 34th clock edge
after ok (66.5 us after it here), and code 16 and done 0 hold while en is low.

Then, on one instance (code 23):

- the override after done: trim_ovr at once, with done 1 and cal_en 0, and followed while it is
  held; released, the held code with done 1;
- the clock and VREF gone after done: code and done held 100 us, an override answered with the
  clock stopped;
- en cycled: code 16 and done 0 while low, the same code again;
- the override raised mid-search and left: code 16 and done 0 until en is cycled, then a full
  calibration;
- the clock stopped for 60 us mid-search: the code, done 0 and cal_en 1 held; the search then
  ends on its 34th edge with the same code;
- VREF at 0 V at en rising: code 31, done on time;
- the wrapper's unknown flag low throughout.

It prints a line for each of the 24 cases and `failures = N`. In `signoff sim
signoff/gannet.toml logic --corner tt` on commit 678bdef (model and RTL, no transistor) it
printed failures = 0 in 8.2 s of wall time (ngspice 4.5 s). The planted fault
tests/faults/sar_lsb_ignores_cmp.patch (the last decision ignores cmp), run the same way on a
patched copy of that commit, gave failures = 14.

## Time of a CI run

`.ci/run` on a clean clone (shared/ beside it), `env -i` with an empty HOME, this machine's 8
processors, timed by `/usr/bin/time -v` (user and system time added):

| commit | wall time | CPU | make test | gannet sign-off | verdict |
|---|---|---|---|---|---|
| 680e2c1 (the power-on reset, the row por_reset_state, the kit-cell decks at a 20 ns step limit; design notes 64 to 67), 2026-12-27 13:46; two scratch kit-cell runs beside it for its first 24 min | 27 min 49 s | 160.6 CPU-min (9567 s user, 68 s system) | 1667 s | 1629 s | SIGNOFF PASS on every configuration; spec 78 of 78, faults 5 of 5 |
| 8b2a167 (the power-on reset; the kit-cell decks still at 100 ns), 2026-12-27 13:18, nothing beside it | 23 min 29 s | 150.3 CPU-min (8954 s user, 67 s system) | - | - | SIGNOFF FAIL gannet: the slow_cold kit-cell deck voided at 70 us ('timestep too small', design notes 67), 71 of 78 spec items; the other configurations PASS |
| 8fd97da (the step limits, the held-code search by alter with noopiter, the kit-cell logic at chgtol=1e-15; design notes 63), 2026-12-27 02:00 | 28 min 50 s | 160.8 CPU-min (9569 s user, 79 s system) | 1727 s | 1693 s | SIGNOFF PASS on every configuration; spec 77 of 77, faults 5 of 5 |
| 7d345f0 (8fd97da's benches; docs and a comment in benches/supmon.sp since), 2026-12-27 02:57 | 25 min 15 s | 156.7 CPU-min (9329 s user, 71 s system) | 1512 s | 1471 s | SIGNOFF PASS on every configuration; spec 77 of 77, faults 5 of 5; the same table |
| 8fd97da again, right after, 2026-12-27 02:28 | 27 min 40 s | 158.6 CPU-min (9444 s user, 75 s system) | 1657 s | 1630 s | SIGNOFF PASS on every configuration; spec 77 of 77, faults 5 of 5; signoff's table the same as the run before to every digit |
| b1b2a3c (the same benches, with signoff on 6 cores), 2026-12-27 01:28 | 26 min 49 s | 147.5 CPU-min (8772 s user, 78 s system) | 1607 s | 1579 s | SIGNOFF PASS on every configuration |
| 191e28f (the same benches but the search's reset after its last bit), 2026-12-27 00:44 | 24 min 13 s | 147.2 CPU-min (8758 s user, 71 s system) | 1450 s | 1413 s | SIGNOFF PASS on every configuration |
| 2ae080f (before; scratch runs of this round beside it the whole time, so every part took longer than alone), 2026-12-26 23:10 | 45 min 38 s | 230 CPU-min (13727 s user, 87 s system) | 2734 s | 2702 s | SIGNOFF PASS on every configuration |

8fd97da and b1b2a3c differ only in signoff's cores (the Makefile), and 191e28f from them only in
the held-code search's last reset; the same benches took 147 CPU-minutes at 00:44 and 01:28 and
159 to 161 at 02:00 and 02:28 on this machine, nothing else running: most parts 5 to 15 %
longer in the later runs, the kick bench and its fault's rerun half as long again (the table
below). **The 150 CPU-minute target is not met**: the two clean-clone runs of the final commit,
8fd97da, took 160.8 and 158.6 CPU-minutes, and a third of the same benches (7d345f0) 156.7; the two under it (147.2, 147.5) are of 191e28f and
b1b2a3c, whose benches differ from it only as said. The spread between clean-clone runs of one
commit on this machine has reached a third (160 to 214 CPU-minutes for 2ae080f's sources). Every
run is inside the 180 CPU-minute bound and the 30-minute aim; on 2 processors 161 CPU-minutes is
about 80 min of CI's 120-minute stop.

Where the time goes, part by part, from Linux process accounting (Debian's acct) joined to a
sampler of /proc by `scripts/cputime.py` (CPU seconds, user and system; each part's processes
summed):

```
apt-get install acct; accton /tmp/acct
python3 scripts/cputime.py watch /tmp/map /tmp/stop &
(clean clone) bash .ci/run
accton off; touch /tmp/stop
python3 scripts/cputime.py report /tmp/map /tmp/acct CLONE
```

The /proc maps of 2ae080f's run and of A came from a sampler of the same form written before
`scripts/cputime.py` (its extra columns cut off), those of C and D from `scripts/cputime.py
watch`; every report is the script's. Columns: 2ae080f (beside scratch runs the whole time),
A = 191e28f, C = 8fd97da, D = 8fd97da again; each part's CPU seconds, its processes summed. A
part's longest process in D, wall time: the kit-cell decks 935 to 992 s, the ramp case 721 s,
modes 444 s, a mismatch sample 148 s at most, a match run 53 s at most.

| part, CPU s | 2ae080f | A | C | D |
|---|---|---|---|---|
| whole: logic on kit-cell transistors, tt / slow_cold / fast_hot | 4115 | 2500 | 2627 | 2578 |
| whole: mismatch samples, 10 at tt and 5 at slow_cold (d_cosim deck to the sleep reading) | 1892 | 1481 | 1469 | 1404 |
| match: 90 mismatch samples (tt, slow_cold, fast_hot) | 2063 | 856 | 948 | 965 |
| whole: the 1 ms ramp case, fast_hot | 909 | 609 | 637 | 614 |
| offset: 30 mismatch samples at tt | 473 | 423 | 450 | 460 |
| modes (tt) | 430 | 353 | 406 | 408 |
| powerup: four runs (VREF 0.38 and 0.42 V, slow_cold and fast_hot) | 443 | 321 | 355 | 374 |
| whole: logic through d_cosim, tt / slow_cold / fast_hot | 414 | 343 | 298 | 274 |
| kick: three corners | 299 | 263 | 415 | 458 |
| brownout: two runs at slow_cold | 272 | 205 | 242 | 236 |
| supmon: 9 corner runs and 20 samples | 603 | 196 | 253 | 263 |
| startup: 1 ms and 1 us ramps, three corners | 335 | 119 | 113 | 109 |
| the other block benches (restart, codestep, drift, model, compliance, stability, injector, logic) | 554 | 325 | 351 | 385 |
| planted faults' reruns (kick, brown-out, model, supmon, logic) | 680 | 544 | 790 | 711 |
| signoff of core, startup and mirrors | 135 | 146 | 137 | 134 |
| the logic's flow (ORFS, OpenSTA, KLayout DRC) | 70 | 66 | 72 | 70 |
| unknown-test | 20 | 23 | 22 | 18 |
| the rest: builds, tests, signoff's own processes, set-up | 46 | 37 | 39 | 36 |
| total, CPU-min | 229.2 | 146.9 | 160.4 | 158.3 |

What is left: the kit-cell decks spend 350 to 550 steps at each clock edge where the logic
switches (design notes 63), the d_cosim decks about 60 steps at each edge, and the held-code
benches' operating points about 1000 iterations of gmin stepping each (7 of them, 7.1 s of a
9.3 s match run at slow_cold).

### Earlier rounds

`.ci/run` on a clean clone, empty HOME, 8 processors, timed by `/usr/bin/time -v` (user and
system time added), on 2026-12-26:

| commit | wall time | CPU | make test | gannet sign-off |
|---|---|---|---|---|
| b5d4777 (the quiet calibration path: the kick bench, the brown-out's runs one after the other, the sixth planted fault) | 23 min 44 s | 161 CPU-min (9575 s user, 68 s system) | 1422 s | 1391 s (spec 1199 s, faults 192 s) |
| 00b651a (the same benches; docs and a schematic comment) | 25 min 46 s | 170 CPU-min (10149 s user, 67 s system) | 1544 s | 1511 s (spec 1284 s, faults 226 s) |
| 298fe81 (the kick figures' filters in one include, the same figures; the machine slower: the same powerup decks took 85 to 92 s of CPU, 57 to 69 s in the run of b5d4777) | 29 min 11 s | 197 CPU-min (11743 s user, 74 s system) | 1749 s | 1721 s (spec 1481 s, faults 240 s) |
| 298fe81 again, right after | 23 min 58 s | 160 CPU-min (9537 s user, 63 s system) | 1436 s | 1406 s (spec 1203 s, faults 202 s) |
| a65b533 (the brown-out round: the kit-transistor deck to done, the d_cosim decks at the default charge tolerance, samples to their sleep reading; brown-out, powerup and monitor rows added) | 21 min 51 s | 151 CPU-min (8979 s user, 63 s system) | 1309 s | 1280 s (spec 1200 s, faults 79 s) |
| a867d6a (the same benches; the brown-out's figures moved into scripts/whole_post.tcl, and docs) | 22 min 28 s | 156 CPU-min (9283 s user, 63 s system) | 1345 s | 1315 s (spec 1232 s, faults 82 s) |
| 8873583 (before it) | 23 min 9 s | 167 CPU-min (9966 s user, 71 s system) | 1386 s | 1361 s (spec 1298 s, faults 62 s) |

core, startup and mirrors sign off beside gannet in 16 to 30 s each. The same commit 8873583
took 32 min 32 s and 222 CPU-minutes in a run on another machine, so the figures here depend on
the machine: on 2 processors the CPU time alone of b5d4777 is about 81 min, inside CI's 120-min
stop.

In the runs of b5d4777 and a65b533 (benches/whole.tcl times each deck; the decks of one corner
run side by side), against the run of 8873583:

| deck | b5d4777 | a65b533 | 8873583 |
|---|---|---|---|
| logic on kit-cell transistors, tt / slow_cold / fast_hot (wall) | 1155 / 1169 / 1072 s, to 0.2 us after done | 1134 / 1178 / 1058 s, to 0.2 us after done | 1224 / 1233 / 1138 s, to the end of the deck |
| logic through d_cosim at a corner, tt / slow_cold / fast_hot (wall) | 160 / 144 / 156 s | 120 / 123 / 114 s | 243 / 255 / 220 s |
| the 1 ms ramp case at fast_hot (wall) | 722 s | 745 s | 1248 s |
| the mode changes (CPU) | 286 s | 277 s | about 585 s (wall) |
| a mismatch sample, the d_cosim deck alone (CPU) | 72 to 93 s, to its sleep reading | 59 to 82 s, to its sleep reading | 134 to 171 s |
| the powerup deck, four runs (CPU) | 57 to 69 s each | 69 to 74 s each | - |
| the brown-out case and its twin without the dip (CPU) | 170 s, one after the other (76 and 117 s of wall time) | 200 s, side by side | - |

The kit-transistor decks are now the long poles: their cost is the power-up itself (design
notes 51). signoff starts its runs in the order of the rows, so the whole bench runs the ramp
case beside its own decks (design notes 49).

Earlier clean-clone runs:

- c503cc1: 28 min 45 s, 204 CPU-minutes (12198 s user, 68 s system), `make test` 1723 s;
- 4c76ad8 (the same benches; c503cc1 only stops a whole bench's other runs when one fails):
  27 min 29 s, 198 CPU-minutes;
- f80d515 (the mode changes after the slow_cold samples): 32 min 17 s, 209 CPU-minutes;
- f4948d8 (the ramp case as its own run, started 17 min in): 40 min 32 s, 209 CPU-minutes.

## Files

- `xschem/` the leaf cells: core, startup, cbias, supmon, mirrors, preamp and latch are wired
  xschem schematics, the source of their netlists; the regular arrays trim and rcal are typed out by
  `scripts/spice2sch.py` from `xschem/src/`, which `scripts/gen_resistors.py` writes.
- `spice/gannet_bias.spice` the hand-written top level: gannet_bias, the analog cells
  (gannet_analog, which the kick bench also places alone) and the logic.
- `layout/` the Magic Tcl scripts of the drawn cells (core, startup, mirrors), which share their
  drawing helpers (box, via, strap, tap, pin) in `layout/draw.tcl`. `make` writes
  their GDS into build/gds, and `scripts/rhigh_marks.py` then adds the nSD and EXTBlock layers
  that Magic leaves off the kit's rhigh resistors, by the kit's own Magic rules, without which
  LVS sees no resistor. `signoff/CELL.toml` signs each off, with the corners of
  `signoff/drawn/corners.toml`.
- `rtl/sar.sv` the logic, `scripts/synth/` its synthesis and SPICE typing, `tb/` its Icarus
  benches and its d_cosim wrapper, `flow/` its OpenROAD flow (configuration, SDC, the flow's
  hooks, the per-corner timing script).
- `model/gannet_bias.va` the Verilog-A model (OpenVAF).
- `benches/` the ngspice decks and the command benches: the whole circuit (`benches/whole.tcl`),
  the model's fit and agreement (`benches/model.tcl`) and the logic's bench around the model
  (`benches/logic.tcl`).
- `scripts/` the Tcl post-processing (among it `scripts/model_fit.tcl`, `scripts/yield.tcl`,
  `scripts/logic_post.tcl`, `scripts/flow_post.tcl` and `scripts/curves.tcl`), the gnuplot
  scripts of the datasheet's curves (`scripts/plots/`), `scripts/rules.py`, the project's own
  measure of LU.b and the wide-line spacing, and `scripts/cputime.py`, which sums a CI run's CPU
  time by part from process accounting (section Time of a CI run; not run by CI).
- `tests/` the tcltest cases, `tests/rules_test.py`, and in `tests/faults/` the planted faults:
  the supply monitor's tap, the start-up's tie strip, a trim segment a unit short (which the
  model bench's fit shows), the search's last decision ignoring cmp (which the logic's bench
  around the model catches), the search deaf to a supply dip (the brown-out bench), the
  preamp's tail on pb (the kick bench), and the unknown logic output of `make unknown-test`.
- `signoff/` the configurations, the locked limits, the crossings configuration and the pending
  list.
- `doc/` the datasheet (datasheet.md) with its curves (curve_*.png), the design review table
  (design_review.rst), the design notes, this description of the project's use (use.md) and the
  layout pictures (layout_*.png).
