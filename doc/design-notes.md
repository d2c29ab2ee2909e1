# gannet-bias: design notes

Each design failure met while building the first whole circuit, with its cause and fix. Figures
name the run that made them; all are from the schematic.

## Circuits

1. **Start-up sense node stuck half-way.** The first sense used a rail-biased pull-down (three
   0.15/10 NMOS in series, gate at vdd) against a PMOS copy of the core. That pull-down carries
   about 0.6 uA, not the intended 50 nA, so the sense node sat at 0.7 V: the inverters drew
   crow-bar current (15 uA from the supply) and the strong injector stayed partly on, pulling
   0.18 uA out of pb (core diode 0.72 uA against 0.55 uA through the resistor). Seen in a scratch
   run of core, start-up, trim and mirrors at tt. Fix: the sense is now a long PMOS pull-up stack
   (tens of nA) against an NMOS copy of MN1 (1/3); sn is a clean logic level at both ends.
2. **MN1 out of saturation at fast_hot.** The lv NMOS threshold is low (VGS of the 30/3 diode is
   64 mV at fast_hot), so the diode-connected MN1 had VDS near 2 UT while MN2 had 0.25 V. V_R came
   out 4% high at fast_hot, and x(fast_hot)/x(tt) was 1.273: outside the 0.75..1.25 trim range.
   Deeper weak inversion at shorter L (60/1.5) made it worse (1.35, DIBL). Fix: the cascode MCB is
   10 x MCD, so it sits about V_R lower and MN2's VDS equals MN1's; x(fast_hot)/x(tt) 1.219 and
   x(slow_cold)/x(tt) 0.777 (scratch runs, code 16). The range is still nearly used up: see the
   pending list.
3. **Sinks 2.6% above the sources.** The nref units' cascode drain sat at nref (0.32 V) while the
   sinks' sat at 0.6 V, and the nref feed saw a larger VSD than the sources. Found by the match
   bench at every corner (+2.6% tt, +3.1% slow_cold, +2.3% fast_hot). Fix: a diode-connected NMOS
   level shift lifts the feed's drain about one VGS above nref, the cascodes are 20/2, and the
   cascode bias diode is narrower; the match bench at tt then gave sinks 0.9978 uA against sources
   0.9946 uA (+0.3%).
4. **Compliance 2.15% at slow_cold, 0.35 V.** The sink bottom stacks sat at 78-85 mV of VDS, at the
   edge of saturation at -40 C, and the 10/1 cascodes shielded them poorly. Fix: ncas raised
   (0.3/10 diode) and 20/2 cascodes; the compliance bench at slow_cold then gave 0.15%.

5. **Latch too slow for 1 mV at slow_cold.** The first latch (input pair 4/2, cross PMOS 2/1,
   cross NMOS 8/4) took 88 ns to resolve 1 mV at slow_cold: the 8/4 NMOS pair is slow to regenerate
   at -40 C and its 32 um2 of gate hangs on the x nets; the decision window is 100 ns. Fix: cross
   NMOS 12/1.5, cross PMOS 4/1, input pair 8/2 (its offset falls too). `signoff sim
   signoff/gannet.toml cmp_latch --corner slow_cold` then gave 49.7 ns, and `offset` at slow_cold
   a sigma of 0.30 mV over 30 samples, resolution 28-32 ns (at fast_hot 0.44 mV, 12.6-13.3 ns).

## Simulation and measurement

6. **The logic on kit stdcells in ngspice needs chgtol=1e-16.** At the default charge tolerance
   runs stopped with 'timestep too small' at clock edges, or finished with wrong logic (a flop
   changing state with no clock edge, a 1 ns glitch on strobe). A cell node's whole charge swing
   is about 1 fC, below the default 1e-14 C, so steps where a latch flips were accepted. Fix:
   `.options method=gear reltol=1e-4 chgtol=1e-16` in every deck with the logic. reltol=1e-3 with it
   ran four times faster but gave wrong logic too (done 2 us after en, code 8), so it is not used.
7. **A series resistor on the bench supply stopped the whole-circuit run** at clock edges
   ('trouble with node vdd', then 'trouble with node en' with rshunt, gmin or KLU tried). Fix: the
   whole bench drives vdd from a stiff source; the other signals keep their 1 kOhm.
8. **`>` in an ngspice `let` is a redirection**: `let code = (c0>vh) + ...` wrote a file named
   `vh)`. Fix: the `gt` operator.
9. **Parameters in braces do not reach `.control`**, and a `meas ... at=` exactly at the end of the
   run is out of interval. Fix: `.csparam` for every value the control section reads; measure half
   a microsecond before the end.
10. **`reset` re-applies `.temp`** in a temperature sweep, so an `option temp=` given before it is
   lost. Fix: `option temp=` after `reset`, before `tran`. A vector made by `meas` lives in its run's
   plot and is hidden by the next `tran`: such vectors are made in the const plot first.
11. **Tcl accepts `nan`, `Inf` and hex as doubles**, and `tcltest::cleanupTests` exits 0 with failed
    tests. Fix: a strict number pattern in settle.tcl; every test file saves the failure count
    before cleanup and exits non-zero.
12. **The RTL's flops never reset in simulation if en starts at 0**: `always_ff @(posedge gclk or
    negedge en)` needs an edge. The benches drive en from X to 0 (the kit's cell models reset on the
    level, so only the RTL is affected).
13. **The whole bench stopped at slow_cold** 3-4 ns into a falling clock edge ('timestep too small',
    trouble with node en), at 9 us in one run and at 3 to 25 us in others; tt and fast_hot ran
    through. Scratch runs of the slow_cold deck and whole-bench runs tried, one at a time: cshunt=1e-16
    (moved the stop to 25 us), method=trap (7 us), itl4=100 (the same stop), a 2 ns maximum step
    (11 us), gmin=1e-15 with rshunt=1e12 (18 us) and 100 fF on en (19 us): none cured it. Likely
    cause, not proven by these runs: at the default trtol=7 the step that enters the edge is so long
    that Newton cannot find the switching cells' solution from its prediction, and the step is cut
    to the floor. Fix: trtol=1. `signoff sim` of the whole bench then ran at all three corners:
    slow_cold done 51.0 us, code 2, 0.51%, about 24 min of wall time; tt and fast_hot gave the same
    figures as before to the printed digits and took no longer (13 min at tt).
14. **The whole bench took 24 min at slow_cold** against 13 min at tt (three corners at once), the
    long pole of the CI run (32 min 24 s on a clean clone, over its 30-minute aim). A 100 ns print
    step in place of 20 ns made no difference (855 s at tt): the steps are set by the truncation
    error, not the print step. A tt deck cut at 10 us ran in 86.5 s with KLU against 97.1 s with
    the default sparse solver (scratch runs, three at once). Fix: `.options klu` in the whole bench;
    `signoff sim signoff/gannet.toml whole --corner C --samples 0 -j 1` then took 778 s at tt,
    785 s at slow_cold and 751 s at fast_hot (three at once), every figure the same to the printed
    digits, and `.ci/run` on a clean clone took 26 min 31 s.
15. **`make sim` printed err_pct = 100 at tt** while the sign-off run gave 0.57% from the same run.
    The deck listed idx, the one-row plot's scale, in its wrdata lines, and wrdata writes the scale
    first anyway: done.dat held idx twice, and scripts/worst.tcl (the main job's per-output print)
    read the copy as an output at -100%. scripts/whole_post.tcl reads columns by name and was right.
    Fix: the deck no longer lists idx, and worst.tcl takes a later column with the scale's name as
    the scale, not an output (tcltest cli-worst-14 fails without that change). worst.tcl on the CI
    run's tt done.dat then printed each output's error and err_pct = 0.568664.
