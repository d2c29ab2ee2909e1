# gannet-bias: datasheet

gannet-bias is a self-calibrating bias generator for the analog peripherals of a low-power
microcontroller on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C). A weak-inversion
self-biased cascode core makes a current of n U_T ln K over a trimmed rhigh resistor. At power-up
a 5-bit successive-approximation search trims that resistor until a scaled copy of the current,
across a calibration resistor R_cal of the same rhigh unit, equals the chip's reference VREF
(0.4 V). The code is then held in flip-flops: four NMOS sinks and two PMOS sources keep their
current through sleep with VREF and the clock off.

Each output is VREF / R_cal, scaled by (1 - LSB/2), with R_cal the kit's value of the
calibration resistor (161 rhigh units, 0.40 MOhm at typical) at the process corner and
temperature: the calibration copy, always on, carries VREF / R_cal, and each output is 3.97/4 of
it. That is 1 uA at typical, about 0.70 uA at
slow_cold and 1.5 uA at fast_hot. The outputs follow VREF over the resistor, not a fixed current;
a system that needs a current independent of the resistor's process and temperature must scale
for it (see Drift).

Every figure below names the run that made it and says whether it comes from the schematic,
the extracted layout or the model.

## Block diagram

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

- **core**: a 1:16 NMOS pair in weak inversion with low-voltage cascodes biased from the loop's
  own diode-connected devices, a long-channel uncascoded PMOS mirror; en low pulls it off.
- **startup**: a strong injector that acts during the supply ramp or at en rising and is then
  turned fully off; a weak always-on injector of tens of nA into the 1x diode stack; `okc`, a
  logic level that says the core runs.
- **supmon**: lets `ok` through to the logic once the core runs and vdd x 900/2292 has passed
  VREF (1.016 V at VREF 0.4 V), so that a search started early on a slow ramp waits for the
  supply; it watches the whole search, and ok falling during it restarts the search.
- **trim**: R_core = R0 (0.75 + 0.5 code/31), binary rhigh segments shorted by NMOS switches.
- **mirrors**: the PMOS sources, the calibration copy (always on: nothing on pb switches with
  cal_en), the nref feed and the four cascoded NMOS sinks, common centroid with dummies.
- **rcal, preamp, latch**: the calibration resistor, which the copy feeds at all times, and the
  comparator (a PMOS-input preamplifier and a StrongARM latch with an SR stage), off once
  cal_en = 0.
- **cbias** (not in the diagram): the calibration bias line pc, always on, an NMOS copy of the
  core's nb into a PMOS diode; the preamp's and the supply monitor's switched tails mirror from
  it, so that their edges do not reach pb or the sinks' lines.
- **por** (not in the diagram): the logic's power-on reset. A NOR latch, cleared while the
  supply is below about 0.7 to 0.85 V or the core carries no current, set by ok; its output
  por_n joins en in every flop's reset, so that the logic starts its search from its reset
  state whatever state its flops power up in. About 50 nA once the core runs (a copy of the
  core's current).
- **sar**: the search logic, synthesised to the kit's sg13g2 standard cells; it gates its own
  clock once done.

Core, startup and mirrors are drawn and extracted (capacitance only); sign-off simulates their
extraction in every bench that uses them. trim, rcal, cbias, supmon, por, preamp, latch and the
logic are simulated from their schematics (the logic from its synthesised netlist).

## Pins

| pin | dir | level | function |
|---|---|---|---|
| vdd | supply | 1.08-1.32 V | supply of every block; all devices sg13_lv |
| vss | supply | 0 V | ground |
| en | in | logic (vdd) | 0: analog off, logic reset (code 16, done 0); 1: start, calibrate, hold. The system's enable and reset; it may rise at any time during or after the supply's ramp, or be tied to the supply (the power-on reset holds the logic in reset until the core runs and the supply is in range) |
| clk | in | logic, 500 kHz | the search's clock; may stop once done = 1 |
| vref | in | 0.4 V | the calibration reference; valid from en rising until done rises; may fall to 0 V after |
| ovr_en | in | logic | 1: code = trim_ovr at once, no search, done = 1, cal_en = 0 |
| trim_ovr0..4 | in | logic | the override code (bit 0 first) |
| isnk0..3 | out | 0.35-0.8 V | NMOS sinks, cascoded: current into the pin |
| isrc0..1 | out | 0.6 V in every bench | PMOS sources: current out of the pin; the specification gives them no compliance range |
| code0..4 | out | logic (vdd) | the held code (bit 0 first); 16 in reset |
| done | out | logic (vdd) | 1 once the code is final; 0 in reset and while a search runs |

The benches drive and load the pins as a system would: VREF through 10 kOhm; clk, en and the
override inputs through 1 kOhm with 10 ns edges; outputs held at 0.6 V with 1 pF of wiring;
code and done each load one kit buffer input. cal_en, strobe, ok and cmp are internal nodes;
cal_en and strobe appear in the timing diagram below.

## Power-up sequence

![Power-up timing diagram](curve_powerup.png)

The diagram is one run of the whole circuit on transistors with the logic event-driven through
ngspice's d_cosim (kit buffers on transistors at every crossing), at tt: supply ramp of 1 us to
1.2 V, en rising as the supply passes 1.08 V, VREF 0.4 V and the 500 kHz clock from the bench.
Times are from the supply passing 1.08 V (t_ref = 0.9 us); figures printed by
`scripts/curves.tcl powerup` from that run:

| event | time | what it is |
|---|---|---|
| en rises | 0.01 us | the bench's en edge (10 ns through 1 kOhm) |
| ok rises | 0.88 us | core running and vdd x 900/2292 above VREF; the monitor's tail waits for its bias line, which follows the core |
| first strobe | 17.01 us | with the 9th rising clock edge after ok (the bench's clock rises at 1, 3, 5 ... us): 2 synchroniser cycles, 4 settling cycles at code 16, then bit 4, strobed in its 4th cycle |
| strobes | 5 | one a bit, bits 4 to 0; code 16, 24, 20, 18, 17, held 17 |
| cal_en falls | 59.01 us | the 30th rising clock edge after ok, 4 cycles after the 5th decision (the last code step settles with the comparator on): preamp, latch and supply monitor off, the calibration copy stays on; ok falls with it (the monitor runs while cal_en is high) |
| done rises | 67.01 us | the 34th edge, 4 cycles after cal_en; the logic's clock is then gated |
| VREF valid window | 67.0 us | en rising to done |
| VREF falls (bench) | 80 us | the bench's sleep entry; the bench's last clock edge is at 77.01 us |

With the power-on reset (CI run of 680e2c1, whole deck on kit-cell transistors at tt) done
rose 69.0 us after the supply passed 1.08 V: por_n rises just after the clock edge at which ok
was first seen, so the search starts one clock period later than in this diagram, which is not
redrawn (its run is of commit 12e50e8, before the power-on reset).

The sequence in words:

1. The supply ramps. en may rise at any time during or after the ramp; it may be tied to the
   supply. The power-on reset (por) holds the logic in its reset state from the ramp until the
   core runs and the supply monitor has let ok through, and a supply that falls below about
   0.7 to 0.85 V, or a core that stops, puts it back in reset: whatever state the logic's flops power up
   in, the search starts as it does when en rises after the ramp. Runs (extracted core,
   start-up and mirrors, the other cells from the schematic): the ramp case (benches/ramp.sp, 1
   ms ramp, en tied to vdd, fast_hot, logic through d_cosim with en read high from time zero,
   so that its reset is por_n), first strobe at 1.039 V, error 1.40 % 0.1 us after done
   (`signoff sim signoff/gannet.toml ramp --corner fast_hot`, 2026-12-27); a 1 us ramp with en
   tied to vdd through 1 kOhm and the logic on kit-cell transistors over 8 fixed-seed mismatch
   samples at tt, por_n released about 1 us after the supply passes 1.08 V and the logic in its
   reset state 5 us after it in each sample (row por_reset_state), done and the outputs at done
   as in the README's record (`make por`).
2. With en high the core starts (t95 within 1 us after the supply passes 1.08 V on a 1 us ramp,
   see Start-up), and the supply monitor raises ok once vdd has passed VREF x 2292/900
   (1.016 V at VREF 0.4 V).
3. The logic synchronises ok (2 cycles), waits 4 cycles at code 16, then decides bits 4 to 0,
   4 cycles each, with one strobe of the comparator at the end of each bit. Should ok fall
   before the 5th decision is taken (a supply dip), the search goes back to its wait and starts
   again once ok is back: no decision taken below the supply range is kept (Supply dips,
   below).
4. 4 cycles after the last decision cal_en falls: the comparator and the supply monitor turn
   off, and nothing that feeds the outputs switches (the calibration copy stays on, and the
   comparator's and the monitor's tails mirror from their own bias line); 4 cycles later done
   rises. From then on VREF and the clock may go: the code is held, and the outputs keep their current (accuracy in sleep with
   VREF at 0 V and the clock stopped, within 1.0 % at every corner in the CI run).

done rises with the 34th rising clock edge after ok: 66 to 68 us after ok at 500 kHz, as ok
rises between two edges. In the CI run with a 1 us ramp done rose 67.0 us after the supply
passed 1.08 V at tt and fast_hot and 69.0 us at slow_cold, where ok came 4 us after en and met a
later clock edge: the supply monitor's tail waits for its bias line, which follows the core
(design notes 58). The specification's limit is 100 us.

### What the system must honour

| signal | requirement |
|---|---|
| VREF | 0.4 V +-5 % (0.38 to 0.42 V), valid from en rising until done rises (67 us in the run above); may fall to 0 V after |
| clk | 500 kHz, running from en rising until done rises; may stop once done = 1 |
| en | high for the whole calibration; a low pulse restarts it (below) |
| ovr_en | low for a calibration |
| supply | 1.08-1.32 V once the search runs (the supply monitor holds the search below VREF x 2292/900: 0.965 to 1.072 V over VREF's tolerance and the corners, schematic) |

### When a requirement is not met, and the other modes

These are the modes bench's cases (whole circuit, logic through d_cosim, tt; CI run of the
extracted cells and the schematic run, same results):

- **VREF absent at en rising** (0 V): the search runs against 0 V and ends with code 31 and
  done = 1. Code 0 or 31 with done = 1 means the search ran out of range (VREF absent or out of
  its specification); the system can read it from code0..4.
- **Recalibration**: en low, then high again, with VREF and the clock valid, runs a new search
  (the bench holds en low for 2 us). After sleep it found the same code (change 0). VREF must
  be valid again from the new en rising until done. A system recalibrates this way when the
  temperature has moved since the last calibration (see Drift).
- **en low**: the analog blocks are off and the logic is reset: code 16, done 0.
- **Override**: ovr_en = 1 gives code = trim_ovr and done = 1 at once, with no clock, and
  cal_en = 0. Raised mid-search it abandons the search (the code was trim_ovr 0.2 us later,
  done = 1). Lowered again after that, the code returns to 16 with done = 0 until en is cycled:
  an abandoned search is not resumed.
- **done = 0** with en high means no calibration has completed.

### Supply dips and VREF's tolerance

- **A supply dip during the search**: the supply monitor watches the whole search, and ok
  falling at any time before the 5th decision is taken (the monitor has the cycle between a
  strobe and its decision's edge, 2 us, to see a dip) sends the search back to its wait at
  code 16; it runs again once ok is back, and done comes 34 cycles after that. A dip after the
  5th decision is ignored (no decision is left to take) and cannot move the code. Brown-out
  bench (whole circuit, logic through d_cosim, slow_cold, CI run of b5d4777, extracted cells):
  the supply dipped to 0.9 V for 3 us over the 4th strobe; the search restarted (9 strobes
  before done), ended on the code it finds without the dip (7), 0.90 % off at done, and done
  rose 113.0 us after the supply passed 1.08 V (69.0 us without the dip). The bench places the
  dip over the 4th strobe of the same power-up run first without it.
- **VREF's tolerance**: 0.38 to 0.42 V. The monitor's threshold follows VREF (VREF x
  2292/900); over that range and the corners it lies between 0.955 V, the lowest supply at which
  the trim search still finds the code it finds at 1.08 V with VREF at 0.38 V, and the 1.08 V
  floor with VREF at 0.42 V, so the search starts at 1.08 V with any VREF in the range (CI
  supmon, schematic monitor: 0.965 to 0.970 V and 1.067 to 1.072 V over the corners; 10 samples
  at the binding corner of each end, 0.961 V and 1.075 V at worst). With the supply at 1.08 V
  the whole circuit calibrated in 67.0 us (fast_hot) and 69.0 us (slow_cold) with VREF at 0.38
  and 0.42 V, within 1.7 % of that VREF over R_cal (CI powerup, d_cosim, extracted cells). The outputs follow VREF: a VREF
  5 % high gives outputs 5 % high.

## Electrical characteristics

From the sign-off run inside `.ci/run` on a clean clone of commit b5d4777 (2026-12-26), and of
commit 680e2c1 (2026-12-27, with the power-on reset) where a row says so: the
whole circuit and the block benches on transistors, core, start-up and mirror bank from their
extracted layout (capacitance only), the other cells from their schematics; the values read
from the run's spec/table.md and spec/values.csv. The whole bench's figures at done come from
its run with the logic on kit-cell transistors; those in sleep and at the supply steps from its
run with the logic through d_cosim (the same analog transistors). min and max are over the three
corners (tt: tt, 1.2 V, 27 C; slow_cold: ss, 1.08 V, -40 C, rhigh wcs; fast_hot: ff, 1.32 V,
85 C, rhigh bcs) unless the row says samples; typ is tt. Outputs held at 0.6 V.

| parameter | condition | limit | min | typ | max | run, view |
|---|---|---|---|---|---|---|
| sink current after calibration | 0.1 us after done | VREF / R_cal (1 - LSB/2) | 0.683 uA | 0.993 uA | 1.519 uA | CI whole, extracted |
| source current after calibration | 0.1 us after done | as above | 0.683 uA | 0.990 uA | 1.509 uA | CI whole, extracted |
| held code | | | 7 | 17 | 24 | CI whole, extracted |
| accuracy, worst output | at done and in sleep (VREF 0 V, clock stopped) | 4 % (stretch 3 %) | 0.54 % | 0.95 % | 0.95 % | CI whole, extracted |
| accuracy, worst output, mismatch | 10 samples at tt, 5 at slow_cold | 4 % | 0.32 % | - | 1.35 % | CI whole samples of 680e2c1, d_cosim, extracted |
| calibration yield | 1000 draws a corner, mismatch and -40..85 C | 4 % (3 %) | - | 100 % (100 %) | - | make yield, model |
| line | 1.08 to 1.32 V, held code | 2 % | 0.74 % | 0.74 % | 1.06 % | CI whole, extracted |
| compliance, each sink | 0.35 to 0.8 V against 0.6 V | 2 % | 0.17 % | 0.21 % | 0.23 % | CI compliance, extracted |
| matching, sigma, sink over sink | 30 samples at tt and at slow_cold | 1 % | - | 0.41 % | 0.57 % | CI match, extracted |
| matching, sigma, source over source | 30 samples at tt and at slow_cold | 1 % | - | 0.35 % | 0.46 % | CI match, extracted |
| outputs' move at a cal_en edge | 2 us after the edge, 20 ns filter, in LSB at the held code; the power-up's fall and both edges at code 16 | 0.5 LSB | 0.011 LSB | 0.028 LSB | 0.042 LSB | CI whole and kick, extracted |
| start-up, t95 after the supply passes 1.08 V | 1 us ramp (1 ms ramp: 0 at each corner) | 20 us | 0.68 us | 0.86 us | 0.94 us | CI startup, extracted |
| start-up from the zero-current state | full supply | 1000 us | 1.38 us | 1.87 us | 2.37 us | CI restart, extracted |
| calibration time, done after the supply passes 1.08 V | 1 us ramp, 500 kHz | 100 us | 67.0 us | 69.0 us | 69.0 us | CI whole of 680e2c1, extracted |
| calibration with en tied to the supply | 1 us ramp, 8 samples at tt, logic on kit-cell transistors | 100 us, 4 % | 68.106 us, 0.36 % | - | 68.106 us, 1.34 % | make por on 2fe91f7 (record), extracted |
| calibration time, done after ok | 500 kHz | - | 66 us | 66.5 us | 68 us | 34 clock edges (logic bench, model) |
| quiescent current, outputs excluded | after calibration: in sleep through d_cosim, plus the logic's own current at done | 5 uA at tt | 3.03 uA | 4.46 uA | 7.77 uA | CI whole of 680e2c1, extracted (bound at tt only) |
| supply monitor threshold | VREF 0.4 V, slow supply ramp | 1.0 to 1.07 V | 1.016 V | 1.020 V | 1.021 V | CI supmon, schematic |
| supply monitor threshold | VREF 0.42 V | 1.08 V max | 1.067 V | 1.071 V | 1.072 V | CI supmon, schematic |
| supply monitor threshold | VREF 0.42 V, 10 samples at slow_cold | 1.08 V max | 1.068 V | - | 1.075 V | CI supmon samples, schematic |
| supply monitor threshold | VREF 0.38 V | 0.955 V min | 0.965 V | 0.969 V | 0.970 V | CI supmon, schematic |
| supply monitor threshold | VREF 0.38 V, 10 samples at fast_hot | 0.955 V min | 0.961 V | - | 0.967 V | CI supmon samples, schematic |
| calibration at the VREF tolerance's ends | 1.08 V, VREF 0.38 and 0.42 V, slow_cold and fast_hot | done 100 us, 4 % | 67.0 us, 0.12 % | - | 69.0 us, 1.61 % | CI powerup, d_cosim, extracted |
| supply dip over the 4th strobe | 0.9 V for 3 us, slow_cold only | code as without the dip, 4 % | - | - | code 7 (as without), 0.90 %, done at 113.0 us | CI brownout, d_cosim, extracted |
| search settling, 16-LSB step to 0.1 LSB | slow_cold | 6 us | - | - | 5.63 us | CI codestep, extracted |
| code-step kick | | 0.25 LSB | 0.065 LSB | 0.065 LSB | 0.072 LSB | CI codestep, extracted |
| drift at the held code | -40 to 85 C, against the corner's temperature | reported | 28 % | 28 % | 77 % | CI drift, extracted |
| comparator offset, sigma | untrimmed, 30 samples at tt | reported | - | 0.32 mV | - | CI offset, schematic |
| model against transistors, calibrated outputs | | 3 % | 0.22 % | 0.22 % | 1.10 % | CI model, model and extracted |

## Curves

The first five curves: runs of 2026-12-26 on this machine, one bench at a time with two cores,
on the sources of commit 12e50e8 (the benches as committed there). Each was made by `make
curves` (one target a curve, below) and drawn by `make datasheet-plots`, which runs
`scripts/curves.tcl` on the run's files (it prints the figures quoted here) and the gnuplot
scripts in `scripts/plots/`. The output against code and the yield histogram come from `make
yield` and `make yield-plots` (their sections name the run). Corners: tt (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, rhigh wcs), fast_hot (ff, 1.32 V, 85 C, rhigh bcs). Core, startup
and mirrors are simulated from their extracted layout (capacitance only); the other cells from
their schematics.

### Power-up

The timing diagram above: `make curve-powerup`, that is `signoff sim signoff/gannet.toml
whole_cosim --corner tt --samples 0 -j 2 --out build/curves/powerup` (benches/whole.sp through
benches/whole.tcl, logic through d_cosim), tt. Whole circuit; extracted core, startup, mirrors.
Its run also printed t_done_us = 67.007, code = 17, err_pct = 0.952, line_pct = 0.737.
1 min 21 s of wall time.

### Output against supply

![Outputs against supply](curve_supply.png)

`make curve-supply`: `signoff sim signoff/gannet.toml supply --corner tt,slow_cold,fast_hot
--samples 0 -j 2 --out build/curves/supply` (benches/supply.sp): core, startup, trim, mirrors
and rcal; the trim search finds the code at the corner's own supply and temperature (16 / 6 /
24), then the supply is stepped from 1.08 to 1.32 V in 30 mV with the code held (17 / 7 / 24 in
this run). The calibration copy is on, as it always is. Extracted core, startup, mirrors. 1 min
3 s of wall time.

| corner | code | largest change over 1.08-1.32 V (supply_pct) | sinks | sources |
|---|---|---|---|---|
| tt | 17 | 0.736 % | +0.692 % | +0.736 % |
| slow_cold | 7 | 0.952 % | +0.952 % | +0.884 % |
| fast_hot | 24 | 1.060 % | +0.962 % | +1.060 % |

The outputs rise with the supply, almost linearly. The whole bench's line figure (in sleep) was
0.74 / 0.95 / 1.06 % in the CI run; the specification's limit is 2 %.

### Output against temperature (drift)

![Output against temperature](curve_drift.png)

`make curve-drift`: `signoff sim signoff/gannet.toml drift --corner tt,slow_cold,fast_hot
--samples 0 -j 2 --out build/curves/drift` (benches/drift.sp): the trim search finds the code at
the corner (its own temperature: 27, -40 and 85 C), then the temperature is stepped from -40 to
85 C with the code held. Extracted core, startup, mirrors. 1 min 14 s of wall time.

| corner | code | drift_pct (from the calibration temperature) | I(85 C) / I(-40 C) - 1 | isrc0 at 27 C |
|---|---|---|---|---|
| tt | 17 | 28.4 % | +79.5 % | 0.990 uA |
| slow_cold | 7 | 77.4 % | +77.4 % | 0.950 uA |
| fast_hot | 24 | 44.6 % | +80.5 % | 1.167 uA |

Why it drifts: the calibration is made once, at the temperature of power-up, and the code is
then held. The core's current is n U_T ln K over the trimmed rhigh resistor, and rhigh has a
temperature coefficient of about -2300 ppm/K (the bench's replica unit: -2319 ppm/K from -40 to
85 C). So with the code held the output follows T / R(T): it rises with temperature on both
counts. The dashed lines are T/R(T) through each corner's 27 C value; the outputs depart from
them by up to 7.2 % (tt), 7.7 % (slow_cold) and 7.3 % (fast_hot) at the ends of the range,
rising less than T/R(T) (tr_dev_pct; the core's V_R is not exactly proportional to T).

What a system does about it: the drift is reported by the specification, not bound. A system
that needs the output within its accuracy at another temperature recalibrates by cycling en when
the temperature has moved (with VREF valid from en rising until done, and the clock running),
for example on a temperature sensor's reading or on each wake-up. At the held code the outputs
move by about 0.45 % per kelvin near 27 C (tt: 0.914 uA at 10 C, 1.050 uA at 40 C).

### Sink current against its voltage (compliance)

![Sink current against its voltage](curve_compliance.png)

`make curve-compliance`: `signoff sim signoff/gannet.toml compliance --corner
tt,slow_cold,fast_hot --samples 0 -j 2 --out build/curves/compliance` (benches/compliance.sp):
the four sinks at the held code, their voltage held at 0.35 V and then ramped to 0.8 V in 50 us.
Extracted core, startup, mirrors. 29 s of wall time.

| corner | isnk0 at 0.6 V | worst change over 0.35-0.8 V (dev_pct) | within 2 % |
|---|---|---|---|
| tt | 0.993 uA | 0.214 % | the whole ramp, 0.350-0.8 V |
| slow_cold | 0.683 uA | 0.170 % | the whole ramp |
| fast_hot | 1.519 uA | 0.231 % | the whole ramp |

The four sinks lie within 0.002 % of each other here (no mismatch in these runs). The hook in
the first 10 mV of the ramp is the bench's ramp starting (the sink nodes' capacitance takes
C dV/dt from then on), not a property of the sinks at rest; the worst change is read there.
The ramp does not go below 0.35 V, so the curve does not show where compliance ends; the
specification's range is 0.35-0.8 V with a 2 % limit.

### Start-up

![Start-up](curve_startup.png)

`make curve-startup`: `signoff sim signoff/gannet.toml startup --corner tt,slow_cold,fast_hot
--at tramp=1e-6,1e-3 --samples 0 -j 2 --out build/curves/startup` (benches/startup.sp): core,
startup, trim at code 16 and mirrors; the supply ramps in 1 us or 1 ms, en with it. The current
is the core's resistor branch, over the final current of a second copy started at full supply
(the reference of the +-5 % band, dotted). Extracted core, startup, mirrors. 1 min 42 s of wall
time.

| corner | final core current | t95, 1 us ramp | t95, 1 ms ramp |
|---|---|---|---|
| tt | 1.015 uA | 0.86 us | 0 |
| slow_cold | 0.581 uA | 0.68 us | 0 |
| fast_hot | 1.746 uA | 0.94 us | 0 |

t95 is the last entry into the +-5 % band after the supply passes 1.08 V, 0 when the core is
already in the band then: on the 1 ms ramp the core reaches half its final current at 0.48 V
(fast_hot) to 0.58 V (slow_cold) of supply, 455 to 484 us before the crossing (read from the
tables). At fast_hot the 1 ms curve ends below 1 because the supply is still
ramping (1.15 V at the run's end) while the reference runs at 1.32 V. The specification's limit
is 20 us.

### Output against code

![Output against code](curve_code.png)

`make yield` (below) runs the model bench at each corner and then the model alone at every code
(scripts/yield.tcl curve); `make yield-plots` draws the curve. Lines: isnk0 of the Verilog-A
model with the card fitted at the corner; points: the transistors (extracted core, start-up and
mirror bank; trim and rcal schematic) at codes 0 and 31, where the model bench fits the core, and
at the code that their own calibration picks; dashed: the target VREF / R_cal at the corner.
A calibration ends where a curve crosses its target: at the corners' own temperatures the
transistors' codes leave 7 codes to spare below at slow_cold and 7 above at fast_hot.

| corner | R_cal | target | code, transistors / model | isnk0 at code 0 / 31, transistors | agree_pct |
|---|---|---|---|---|---|
| tt | 400.2 kOhm | 0.999 uA | 17 / 17 | 1.365 / 0.812 uA | 0.22 % |
| slow_cold | 580.2 kOhm | 0.689 uA | 7 / 6 | 0.797 / 0.457 uA | 1.10 % |
| fast_hot | 263.7 kOhm | 1.517 uA | 24 / 23 | 2.227 / 1.391 uA | 0.24 % |

### Calibration yield (model)

![Calibration yield](curve_yield.png)

`make yield` on 2026-12-26, sources of commit 582257f, 34 min of wall time with six cores for
the sample runs (`make yield YIELD_JOBS=6`). At each corner: the model bench fits the card
(block benches on transistors: extracted core, start-up and mirror bank), 30 fixed-seed
mismatch samples of the match and offset benches give the sigmas (sample standard deviation),
and 1000 draws, seed 1, each calibrate the model with the search's rule at a temperature drawn
uniformly over -40 to 85 C, with the comparator's offset and each output's mismatch drawn from
those sigmas (scripts/yield.tcl). The figure is the worst of the six outputs against
VREF / R_cal at the draw's temperature.

| corner (card) | offset sigma | sink / source sigma | within 4 % | within 3 % | worst | codes |
|---|---|---|---|---|---|---|
| tt | 0.32 mV | 0.41 / 0.35 % | 100 % | 100 % | 1.98 % | 6-24 |
| slow_cold | 0.29 mV | 0.57 / 0.46 % | 100 % | 100 % | 2.56 % | 6-25 |
| fast_hot | 0.44 mV | 0.30 / 0.27 % | 100 % | 100 % | 2.14 % | 6-23 |

No draw failed. The error is the code step (up to one LSB, about 1.6 % of the current), the
output bank's ratio against the calibration copy (m_snk / m_cal is 0.989 at tt against the
3.97/4 = 0.9925 meant) and the mismatch; the comparator's offset, under 0.5 mV against 400 mV, adds little.
The record does not draw process (each corner's card is one process point) nor the trim's own
mismatch beyond the code step, and its temperature enters only through the card's coefficients
and U_T.

## The model

model/gannet_bias.va (OpenVAF, compiled by `make` into build/model/gannet_bias.osdi and loaded
in every simulation of signoff/gannet.toml) gives the outputs against code, supply and
temperature:

    I_core = n U_T ln K / R_core(code, T)
    R_core = R0 (0.75 + 0.5 code / 31) (1 + tc_core (T - T0))
    I_snk  = m_snk I_core (1 + kline (V(vdd) - vdd0)),   I_src and I_cal alike with m_src, m_cal
    V(vc)  = I_cal R_cal,  R_cal = rcal (1 + tc_cal (T - T0));   cmp = 1 when V(vc) > VREF + vos

with T0 the corner's temperature; the copy I_cal flows whenever en = 1, the comparator answers
only while cal_en = 1. Its ports are those of the top level less the logic (the code bits in,
vc, cmp and ok out), continuous-time only. The model bench (`benches/model.tcl`, row
model_agreement) fits it at each corner from block benches that it runs itself: the trim alone
at all 32 codes and rcal alone (R0 by least squares, the law's worst residual and step error,
the coefficients from a second point 10 C warmer), and core, start-up, trim, output bank and
rcal at codes 0 and 31 and at 1.08 and 1.32 V (n ln K, the ratios, kline). It then calibrates
the same blocks on transistors with the search's rule (benches/held.inc) and the model with the
same rule, and prints agree_pct, the worst output of the model against the transistors at their
calibrated codes (limit 3 %). The cards of `make yield`'s runs:

| corner | n ln K | R0 | tc_core | R_cal | tc_cal | m_snk | m_src | m_cal | kline | law residual / step error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.080 | 77.9 kOhm | -1243 ppm/K | 400.2 kOhm | -2279 ppm/K | 0.997 | 0.994 | 1.008 | 3.34 %/V | 0.26 / 0.07 LSB |
| slow_cold | 3.078 | 104.9 kOhm | -1418 ppm/K | 580.2 kOhm | -2201 ppm/K | 0.992 | 0.991 | 1.005 | 4.21 %/V | 1.03 / 0.14 LSB |
| fast_hot | 3.132 | 56.7 kOhm | -1006 ppm/K | 263.7 kOhm | -2330 ppm/K | 0.999 | 0.994 | 1.008 | 4.27 %/V | 1.85 / 0.13 LSB |

n ln K of 3.08 is n = 1.11 with K = 16. The trim's law holds to within 2 LSB at the corners: its
fixed part holds rsil (+3100 ppm/K) beside rhigh, so the fixed fraction is not exactly 0.75 away
from 27 C; the steps (row trim_dnl, limit 0.5 LSB) stay within 0.15 LSB. A trim segment drawn a
unit short (the planted fault tests/faults/trim_short_segment.patch) gives a step error of
2.10 LSB and moves the fitted R0 from 77.9 to 76.7 kOhm at tt (`signoff sim signoff/gannet.toml
model --corner tt` on a patched copy).

The logic's bench around the model (`benches/logic.tcl`, row logic_bench) runs rtl/sar.sv through
d_cosim against this model: 16 trim cases from past code 0 to past code 31, the override, en
cycling, a stopped clock, VREF absent at en rising, and no unknown output; "gannet-bias: using
and running the project" (The logic's bench around the model) lists the cases.

## Layout

Core, start-up and output mirror bank (Magic Tcl scripts in layout/, `make plots`), and the
logic routed by the kit's stock OpenROAD flow (`make flow-plot`).

| cell | picture |
|---|---|
| core | ![core](layout_core.png) |
| start-up | ![start-up](layout_startup.png) |
| output mirror bank | ![mirrors](layout_mirrors.png) |
| logic (routed, ORFS) | ![logic](layout_sar.png) |
