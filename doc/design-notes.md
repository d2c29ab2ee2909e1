# gannet-bias: design notes

Each design failure met while building the circuit, with its cause and fix. Figures name the
run that made them and say whether they come from the schematic or the extracted layout (C only,
core, startup and mirrors). Notes 1 to 15 were met on the first whole circuit, all on the
schematic; notes 16 on come with corners, mismatch, the drawn cells and the bench through d_cosim.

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

## Corners, mismatch and layout

16. **The trim range was used up at the temperature ends.** With an all-rhigh core resistor the
    untrimmed current over its target is x = n kT ln16 / (q VREF/(k R_cal)) x R_cal/R_core: R
    cancels and x is PTAT, 0.777 to 1.193 of its 27 C value from -40 to 85 C, while the trim
    reaches 0.75 to 1.25. The calibrated code was 2 at -40 C and 28-29 at 85 C at every process
    corner (`signoff sim signoff/gannet.toml match --corner C --samples 0 --at temp=-40,27,85`,
    schematic), and 1-3 and 29-31 over 30 samples: no mismatch margin can fit there. Fix: 12 of
    the 46.5 fixed units of the trim are rsil (22 units of 0.5/100, +3100 ppm/K against rhigh's
    -2300): R_core's temperature coefficient moves towards the PTAT slope and x spans less. The
    same command then gave codes 6/16/23 (tt), 6/16/24 (slow_cold), 6/15/23 (fast_hot) at
    -40/27/85 C, and 30 samples gave 5-7 at slow_cold and 22-24 at fast_hot. The price: rsil
    spreads less over process than rhigh (-14/+14 % against -25/+25 %), so the passives-against-
    transistors crossings move x by about 1.7 codes (`make crossings`: codes 5 to 27 at ss with
    res bcs and ff with res wcs, both temperature ends). A fifth of rsil was chosen by scratch
    runs with 12 and 16 units (16 gave 7-8 to 21-22 but more process spread).
17. **The start-up oscillated at ss, -40 C, 1.32 V** (found at the crossings). The core-running
    sense compared a pull-up stack (six 0.15/10 PMOS, gates at vss) with an NMOS copy of MN1 at
    1/3. At that corner the stack, in strong inversion at 1.32 V and cold, carries as much as the
    1/3 copy of the core's smallest current: sn sat at 0.64 V, the strong injector woke, kicked
    the core and let go, with a period of about 7 us (stability bench at slow_cold_hi: the output
    moving 56 % of the step in 5 us; scratch trace of sn and gsi). Fix: the sense copy is MN1 at
    1:1 (30/3 in three fingers); sn then sits at 17 mV there and `make crossings` runs the
    stability, compliance, match and code-step benches at that corner.
18. **The supply monitor's first output stage drew 22 uA at fast_hot.** The five-transistor
    comparator's output cannot rise above its tail node, about vref + VSG = 0.75 V, so the kit
    inverter after it sat half-on at 1.32 V (`signoff sim signoff/gannet.toml supmon --corner
    fast_hot`: 22.4 uA while calibrating, threshold 1.066 V). Fix: a second stage (NMOS M5 = 2 x
    the load diode, against a PMOS M6 from pb carrying the tail's current, so that it adds no
    offset) swings rail to rail, and MU holds its output at vdd while cal_en = 0. The same run
    then gave thresholds of 1.042-1.044 V and 0.5-1.45 uA while calibrating, nothing after.
19. **The drawn core's outputs came out 5.2 % low.** The PMOS pair was first drawn ABBA as 2/10
    fingers, so pb's diode had narrower fingers than the 4/10 units of the mirror bank: the same
    W/L, but not the same device, and at the same branch current the sources carried 1.744 uA in
    place of 1.840 uA (stability bench at fast_hot, extracted against schematic); the calibrated
    code at slow_cold fell from 2 to 0. Fix: xpa and xpb drawn as single 4/10 fingers on one
    diffusion (AB) with 4/10 dummies; extracted and schematic then agree. A common-centroid pair
    needed each of them as two 4/10 units in the schematic, which note 20's fix brought.
20. **The search can decide before the comparator's input settles at slow_cold.** The code-step
    bench (`signoff sim signoff/gannet.toml codestep --corner slow_cold`) gives 9.1 us to 0.1 LSB
    after a 16-LSB step on the schematic (9.45 us in the CI run, with the drawn cells extracted), against the 3 cycles (6 us) that the search leaves before its strobe.
    One pole dominates, tau 1.75 us: about 5.3 pF of PMOS gate on pb (668 um2: core pair, mirror
    units, preamp tail, monitor) over the 4 uS of the core's PMOS diode at 0.34 uA, stretched
    1.36 times by the loop. The capacitance is set by the matching areas and gm by the 0.5 uA
    branch. More cycles a bit would leave the row's 3 cycles unmet, so the fix is in the loop.
    Fix: the core's PMOS diode and its pair are two 4/10 units each (m=2; drawn ABBA between
    dummies), so the branch carries 1 uA at tt and the diode's gm doubles for 80 um2 more on pb;
    R0 halves to 31 trim units (1 LSB a half unit, switches 13/0.13 for R_on 0.04 LSB), and the
    preamp's tail leaves the unit size (a 2/5 pair: the same W/L, a quarter of the area). The
    pair's higher current density raised x(code 16) by 2-3 %, so the trim's fixed part is 23.5
    units (core_loop: 1.016 / 0.844 / 1.126 at tt / slow_cold / fast_hot, extracted). Same
    bench: 4.69 us on the schematic, 4.87 us with the drawn cells extracted (the CI run of
    a9a5ec4); the kick rose from 0.06 to 0.13-0.14 LSB with the wider switches. The quiescent
    current grows by 1 uA (4.35 uA at tt in the same run, against 5).
21. **A 1 ms ramp stopped ngspice at ss, -40 C** ('timestep too small', node vdd, at 407-450 us,
    the supply near 0.45-0.49 V, where the core is still off and the start-up's sense node is
    rising): first at the crossings (slow_cold_hi, ss_res_bcs), then at slow_cold itself in a CI
    run, after the trim gained its rsil units; the sense copy's size moved where it stopped (10/3
    and 30/3 failed, 20/3 ran) and trtol=1, gmin=1e-15 and itl4=100 did not help (scratch runs of
    the slow_cold deck). Cause: at 1 ms the default step limit is 20 us, so a step lands across
    the core's start-up event with nothing for Newton to start from. Fix: the start-up bench
    limits the step to 100 ns; the 1 ms ramp then starts at slow_cold, slow_cold_hi, ss_res_bcs,
    tt and fast_hot (`signoff sim signoff/crossings/crossings.toml startup --corner ... --at
    tramp=1e-3`: 0 us each, 70 s for the five).

## Benches and logic

22. **The outputs were not valid when done rose.** cal_en fell with done, and the edge kicked pb
    up by 20 mV: 0.1 us later isrc0 was 22 % and isnk0 14 % low, within 0.1 % only 10 us later
    (scratch d_cosim runs at tt; 10.5 us at slow_cold, 8.5 us at fast_hot). The whole bench read
    its at-done figures 14 us after done, so no row saw it. Fix: the logic runs 8 more cycles
    (16 us) between cal_en falling and done rising; the bench reads its figures 0.1 us after done
    rises. done comes 34 cycles after ok, 67.0 us after the supply passes 1.08 V at every corner.
23. **The search could decide below the supply range.** With en tied to a 1 ms ramp at fast_hot
    the core and ok came up near 0.5 V, the strobes fell from 0.68 V and done rose at 0.75 V,
    253 us before the supply passed 1.08 V, with code 25 and the outputs 11.7 % off (ramp bench,
    d_cosim, schematic). Fix: a supply monitor (supmon) holds ok low until vdd x 5/13 passes
    VREF, about 1.04 V: a ratio of equal rhigh units against VREF, not a threshold voltage. The
    held-code trim search finds the same code at 0.96 V as at 1.08 V at slow_cold (match bench
    with `--at vdd=0.96,1.0,1.04,1.08`), so the threshold sits inside the range where a decision
    is right.
24. **Time reversal in d_cosim with a 10 ps output delay.** ngspice cut the time step only a third
    of the delay past an Icarus output, and the shim reported time reversal at every strobe.
    Fix: the default 1 ns delay.
25. **The unknown-output check passed without measuring.** The flag node was not in `.save`, so
    its `meas` failed and the `if` after it passed. Fix: the check saves the node itself, starts
    from a failing value, and benches/whole.tcl fails on any error or 'failed' line in the log.
26. **The wrapper's message missed an unknown present from time 0** (a race with
    `@(posedge unknown)`); an `always_comb` named the short x that every output passes through
    before reset instead. Fix: the outputs are named 1 ps after each change.

## Drawing and checking

27. **Three nets left unnamed while redrawing the leaves as wired schematics**: an inverter output
    in core (net1 in place of enb), the enb line in startup passing through a wire without ending
    on it (xschem joins wires only at their ends), and nref in mirrors. xschem's exit code did not
    show them (10 for core, 0 for mirrors). All three were caught by comparing the new netlists
    with the old ones as graphs (each device's model, sizes and terminal nets, instance names
    free): after the fixes the five cells came out the same, device for device.
28. **KLayout's spacing check with shielding on reported nothing for two wide lines 0.21 um
    apart** (the rule script's own test case m1_two_wide): each line's wide part lies along its
    own edge and hides the other. Fix: the script measures with shielding off and merges touching
    markers, so such a pair counts once.
29. **A complete whole run at slow_cold was voided by ngspice's convergence notes.** The bench
    fails a run on any log line that names a failure; with the drawn cells extracted and the trim
    in rsil, the slow_cold operating point needed source stepping, and ngspice first printed
    'Dynamic gmin stepping failed' and 'True gmin stepping failed' before 'Source stepping
    completed'. The run itself had finished with every figure (a CI run on a clean clone). Fix:
    scripts/simlog.tcl names the lines that void a run and leaves out those two notes only when
    the log goes on to say that source stepping completed (tcltest simlog.test).

## Core and start-up, second round

Figures are from `signoff sim signoff/gannet.toml BENCH --corner C` (with `--schematic` where it
says schematic; otherwise core, startup and mirrors extracted), triplets tt / slow_cold /
fast_hot, run on 2026-12-25/26.

30. **The strong injector never fired at fast_hot (1.44 nA against 1 uA).** The core-running sense
    compared the six-PMOS pull-up with an NMOS copy of MN1 on nb. At ff and 85 C MN1 carries the
    core's current at a VGS of about 64 mV, so any NMOS on nb has an on/off ratio of only
    exp(64 mV / n UT), about 5: with nb at 0 the copy leaked more than the pull-up supplied, sn sat
    at 15 mV and gsi stayed low. A smaller copy cannot help, and at 1/3 the sense oscillated at ss,
    -40 C, 1.32 V (note 17). Fix: the sense is on the PMOS side. Msp (0.5/10, gate pb) pulls sn up
    against a rail-fed pull-down (the feed stack of six 0.15/10 PMOS into a diode, mirrored onto sn
    through two 0.3/10 in series: 2.6-13.5 nA). With pb at vdd such a copy leaks 0.04-17 pA
    (scratch DC run at five process and temperature pairs); at the core's current Msp carries
    42-145 nA. The injector bench now holds pb at the supply for "core off" and 0.55 V below it,
    with nb fed 0.5 uA, for "core running". Injector bench on the schematic: strong_ua 8.75 / 9.45 /
    8.21 uA (was 7.9 / 8.9 / 0.0014).
31. **The strong injector leaked 1.5 nA from pb at fast_hot once the core ran**: the two 0.3/2
    series NMOS (gate gsi at 0) at ff and 85 C. Fix: Msip (0.3/0.13 PMOS, gate gsi) lifts their
    middle node to vdd while gsi is low, so the upper one sees pb as its source at a VGS of about
    -0.5 V and the lower one's leakage comes from the supply. leak_na 0.014 / 0.0034 / 0.058 nA
    (schematic; was 0.03 / 0.00004 / 1.5).
32. **The weak injector followed the supply (59-69 nA at 1.32 V, moving 58-83 %).** Twelve 0.15/10
    PMOS in series with their gates at vss carry (vdd - VT)^2; a long channel or a cascode does not
    change that, since the gate drive is the supply, and the injector must stay on with no loop of
    its own to start. Three attempts, each with the injector bench at the three corners on the
    schematic; every one compresses the feed's 70 % move by a logarithm, I_o = n UT ln(K I_1 / I_o)
    / R, whose move is about ln(1.7) / (1 + ln(K I_1 / I_o)) of the feed's:
    1. Plain: the feed into a 3/2 diode, Mwc (90/2, nine fingers, K = 30) with Rw (rhigh 0.5/2520,
       6.9 MOhm) in its source, a 0.3/10 PMOS mirror into inj. 19.8 / 12.0 / 33.0 nA at 1.08 V,
       21.9 / 13.4 / 36.0 nA at 1.32 V, moving 10.5 / 11.0 / 9.2 %. Dropped: the move misses at tt
       and slow_cold; the rest of it is Mwc's drain following the supply (a scratch run with an
       ideal cascode took 1.5-1.8 points off).
    2. With the output fed back into the diode (a 1.2/10 PMOS, four times the mirror), so that the
       feed matters less while still keeping the loop from zero. Scratch DC run only (Mwc 24/2 one
       finger, Rw 0.5/1200): 32.6 / 19.7 / 55.3 nA and 35.2 / 21.6 / 58.7 nA, moving 8.0 / 9.4 /
       6.2 %, drawing 190-360 nA. Dropped: 58.7 nA at fast_hot and three times the standing current.
    3. Kept: as 1 with a cascode Mcc (10/2) on Mwc's drain, biased from a second diode (0.3/2) on
       the 1.5/2 feed diode, K = 60. 21.8 / 13.5 / 34.7 nA and 23.6 / 14.7 / 37.7 nA, moving 8.6 /
       9.3 / 8.6 % (extracted within 0.2 nA of these). It draws 2 I_o (44-75 nA), in place of the
       stack's 36-69 nA. The price is area: Rw is 90 rhigh segments, and the start-up cell grew
       from 1528 to 4623 um2. The move's margin is 0.7 point at slow_cold; mismatch is not
       simulated for these rows.
33. **The sense's pull-down reached 34 nA at ff, -40 C, 1.32 V** once the feed diode shrank to
    1.5/2 for the weak injector: the diode runs in moderate inversion where the feed is strongest,
    so one 0.3/8 mirror was no longer 1/20 of it, against 53 nA of sense at the ff_res_wcs crossing
    at -40 C. Fix: two 0.3/10 in series, 2.6-13.5 nA (scratch DC runs at five process and
    temperature pairs).
34. **A nine-finger device carried 20 % less than a one-finger model of the same W/L**: Mwc sized
    as one 90 um finger in a scratch deck moved 8.7 %; as nine 10 um fingers (ng=9, as drawn) it
    carried 19.8 nA in place of 24.4 nA at tt and moved 10.5 %. Not traced (likely the model's
    terms for the diffusion between fingers). Sizing decks use ng as drawn.
35. **LVS found no resistor in the drawn rhigh.** Magic writes the kit's rhigh without its nSD
    (7/0) and EXTBlock (111/0) layers (signoff's own help says so for IHP). Fix:
    scripts/rhigh_marks.py, run by `make gds` after Magic, adds both by the kit's Magic GDS rules
    (bloat-all, grow 0.18 um) to every cell holding PolyRes: 90 bodies in startup, none in core and
    mirrors. LVS then matches, netgen adding the 90 segments of 0.5/28 into the schematic's one
    0.5/2520; a cell without the marks fails it.
36. **The rhigh generator's end contacts lack Metal1 enclosure along the resistor** (CntB.h1) and
    its end pads are under the Metal1 area minimum: the script draws a 0.46 x 0.28 um Metal1 pad
    over each end. A 0.3 um wide long PMOS's gate contacts sit on a Metal1 strip along the
    diffusion's edge, so the S/D Metal1 of such strips starts at the contact (M1.b); the logic's
    PMOS row drops to the strap band on Metal4, since its Metal2 risers met the bottom row's (M2.b).
37. **With the core at 1 uA a branch and the old NMOS sense, ok rose at a 0.52 V supply at
    slow_cold** (supmon bench on the schematic: threshold 0.52 V against 1.0-1.07). A trace of
    that run showed okc following the supply from 0.36 V, where the monitor's output PMOS (gate
    pb, VSG about 0.28 V at -40 C) cannot hold pgb up, so the NOR let ok follow the supply too;
    the NMOS copy's doubled current is the likely reason okc rose so early (not traced further).
    The PMOS-side sense of note 30 keeps okc low there: 1.044 V at slow_cold, same core.
38. **At the ss_res_bcs crossing at -40 C ok followed the supply up to 0.54 V** (`make crossings`,
    2026-12-26: supply_monitor 0.544 V against 1.0-1.07), with the core at 1 uA and the sense of
    note 30. Below about 0.6 V the comparator and M6 are off, pgb and okc sit mid-rail (0.2-0.4 V in
    a trace of that run) and the NOR read both as low. Fix: four 0.15/10 PMOS in series with their
    gates at vss hold pgb at vdd while nothing else does; M5 overcomes their tens of nA once the
    tap passes vref, and MU leaves them without a voltage once cal_en falls. The supmon bench then
    gives 1.045 / 1.046 / 1.044 V at tt / slow_cold / fast_hot and 1.043-1.047 V at the six
    crossings (schematic).
39. **The CI run grew from 31.5 to 48.3 min (260 CPU-min)** with the weak injector of note 32
    (`.ci/run` on a clean clone of d91a519). Its Rw was drawn as 90 rhigh segments of 0.5/28, and
    each is a device of its own in the extracted netlist (the kit's rhigh is a three-terminal
    compact model), in place of the schematic's one: the match bench at tt took 31 s extracted
    against 9 s on the schematic, and the 90 match runs of the sign-off rose from 1101 to 4424
    CPU-s. Fix: 30 segments of 0.5/84, drawn upright in a cell of their own and placed turned a
    quarter, along the rows, in the same footprint (4625 um2): the same bench takes 20 s; the
    restart bench at fast_hot 19 s.
40. **The model agreed with the transistors exactly (0 %) at tt, and so proved nothing there.**
    The first model bench fitted n ln K and the output bank's ratios at code 16, where the
    transistors also calibrate at tt (`signoff sim signoff/gannet.toml model --corner tt`). Fix:
    the core block runs at the trim's two ends, codes 0 and 31, and the fit takes the mean of
    the two, so the calibrated code lies between the fitted points and the agreement tests the
    law R0 (0.75 + 0.5 code/31) and the ratios across the range: 1.38 / 1.01 / 0.25 % at tt /
    slow_cold / fast_hot, the model's code one above the transistors' at tt and one below at
    fast_hot.
41. **The model's card stopped OpenVAF's setup** ("errors occurred during initialization
    detected in routine OSDI setup_model") with tc_cal = -0.1/K: benches/model.tcl divided two
    resistances that ngspice had printed as integers, and Tcl's integer division gave 0. The
    parameter's declared range (-0.01 to 0.01) caught it. Fix: the ratio in floating point;
    tc_cal -2279 ppm/K at tt.
42. **A figure's line split by a note of ngspice** ("isnk1_lo Note: Starting dynamic gmin
    stepping"): standard output and standard error went to one log. Fix: each deck of the model
    bench writes them to two files; figures come from the first, and an error line in either
    fails the run.
43. **The yield deck could not alter the mismatch draws** ("no such parameter vos"): a Verilog-A
    parameter is a model parameter unless declared an instance one. Fix: vos and the dm_* carry
    (*type="instance"*), so each draw alters the one instance.
44. **The supply bench's first runs** (datasheet curves): `echo "$&const.supply_pct"` is not
    ngspice (the figure must be echoed from the plot that holds it), and `$o[0]` inside a foreach
    is the first word of the variable, not the first element, so a toy deck read a 5 % change as
    0. Fix: echo before `setplot new`; copy the vector and index the copy.
45. **The compliance figure is read where the ramp starts**: the held row at exactly 0.35 V and
    the ramp's rows differ by the sink node's C dV/dt (0.03 %), which cancels against the 0.6 V
    reference read on the same ramp; the curve shows the hook in its first 10 mV. Left as it is:
    the figure (0.21 / 0.16 / 0.23 %) is the deck's own, far inside 2 %.
46. **Drift is not quite T / R(T)**: with the code held the output rises 7.3 / 7.8 / 7.3 % less
    than T / R(T) through its 27 C value at the ends of -40..85 C (V_R goes as about T^0.72 from
    -40 to 27 C at tt). Not traced further (n's temperature dependence, the cascodes' VDS and the
    weak injector's share at -40 C are candidates).
47. **The logic's flow: first constraints** gave -0.86 ns setup slack at slow on en, ovr_en and
    trim_ovr through the override multiplexer to code (asynchronous inputs and outputs each at
    half a period). Fix: asynchronous inputs at a quarter period (500 ns), outputs at a half,
    their hold and removal checks off (no clock relation; the RTL takes each crossing). strobe
    under a plain output delay was timed as data from clk's falling edge (-0.18 ns at fast): it is
    now a forwarded clock (a generated clock on the port), and cmp's input delay counts from it
    (100 ns, the latch's resolution time).
48. **The logic's flow: global density** (KLayout deck of the platform): 13 items, Metal1 to 5,
    Activ and GatPoly under the kit's global minimum (Metal1 12 % against 35 %) on a 98.6 um
    block, with ORFS's metal fill on. The kit states these rules for the whole chip (any
    800 x 800 um2 area), whose fill sets them; the kit's filler script added nothing in one
    attempt. The flow's violations figure counts the same deck with its densityRules switch off;
    `make flow-figures` prints the 13 density items on every run (using and running the
    project, The logic's flow).
49. **CI took 40.5 min and 208 CPU-minutes with the model, logic bench and flow added** (`.ci/run`
    on a clean clone of f4948d8): the 1 ms ramp case (21.7 min through d_cosim) started 17 min
    into the sign-off run, since signoff starts its runs in the order of the rows and the ramp's
    row came late among the project rows; it ended 13 min after the whole runs. Fix: the whole
    bench runs the ramp case at fast_hot beside its own decks (`--ramp-at fast_hot`; row
    ramp_accuracy reads whole.ramp_err_pct), and its kit-transistor and d_cosim decks run side by
    side in place of one after the other; the mode changes and the slow_cold samples come first
    among the project rows. A run of the ramp case with a 100 ns tmax on its transient (20 ns
    now) had used 17 min of CPU and not ended when it was stopped, against 21.6 min for the
    whole run in CI: not pursued. KLU was already in use. Clean-clone runs after the fix: 32 min
    17 s (f80d515), then 27 min 29 s and 198 CPU-minutes with the mode changes' rows first
    (4c76ad8).
50. **A failed run of the whole bench left its other runs going** (found by reading the change):
    with the decks of a corner side by side, a run that failed ended the bench while the others
    (up to 25 min of the kit-transistor deck or the ramp case) went on as orphans. Fix: a
    failure stops every ngspice run the bench started and has not finished. A d_cosim run
    killed by hand 15 s in ended the kit and ramp runs at once; the clean-clone CI run of
    c503cc1 passed with it (28 min 45 s).

## Brown-outs, VREF tolerance, CI's cost

51. **CI needed 167 to 222 CPU-minutes** (clean-clone runs of 8873583 on this machine, 167, and on
    the review's, 222): too many for a machine of 2 processors inside CI's 120-minute stop. In
    the 167-minute run the whole bench took 115: its three kit-transistor decks about 1000 s of
    CPU each, the fifteen mismatch samples 2312 s, the 1 ms ramp case about 1000 s. Fixes: the
    kit-transistor deck pauses when done rises, goes on 0.2 us and stops (benches/whole.sp,
    `upto`), since after done the logic only holds its state with its clock gated; its figures
    at done stand, and the sleep, supply-step and quiescent figures come from the d_cosim deck
    beside it, whose analog cells are the same transistors, with the logic's own current added
    to the quiescent figure (the two runs' supply currents 0.1 us after done differ by the kit
    cells' current less the d_cosim run's crossing buffers: 0.017 uA at tt, sim whole --corner
    tt; the kit-transistor run's own sleep reading in the run of 8873583 was 4.349 uA against
    4.354 uA so composed); the bridge rows hold the two runs together at done. A mismatch
    sample stops after its sleep reading. The d_cosim decks drop the tight charge tolerance
    (note 52). The kit deck stopped at done took 1021 s of wall time at tt (sim whole --corner
    tt, two runs at once): the power-up, not the sleep and the steps, is its cost.
52. **The d_cosim decks ran with the kit cells' charge tolerance (chgtol=1e-16) for nothing.**
    Note 6 set it for the logic on kit-cell transistors; through d_cosim the only kit cells are
    the crossings' buffers. The powerup deck to done at slow_cold with VREF 0.42 V took 125 s of
    CPU with it and 66 s without, and gave the same time, code and output currents to 7 digits;
    the same at fast_hot with VREF 0.38 V (120 s against 70 s). chgtol=1e-15 took 92 s,
    trtol=7 and a 100 ns step changed nothing. Fix: the d_cosim decks (whole, modes, ramp) keep
    the default; benches/whole.tcl adds chgtol=1e-16 to the kit-transistor run alone. The bridge
    rows (code difference 0, outputs within 0.1 % at done, every corner) compare the two.
53. **The search decided below the supply range during a dip** (review RV-7: a dip to 0.9 V for
    3 us over the 4th strobe at slow_cold ended on code 5 for 6, 3.3 % off, done = 1). Cause:
    the synchroniser's second flop held ok once it had risen, so the monitor was only heeded at
    the start. Fix (rtl/sar.sv): ok (with en) is the asynchronous clear of the synchroniser's
    first flop, whose D is 1, so a dip of any length between two edges is kept until the next
    edge; ok low from the wait to the first cycle after the 5th decision sends the search back
    to its wait at code 16. The 5th decision is watched one cycle longer because the search reads
    ok one edge late, and the monitor turns off with cal_en after it. A monitor that sees a dip
    within the cycle between a strobe and its decision's edge (2 us) is enough. Brown-out bench
    (sim brownout --corner slow_cold, schematic cells): the same dip restarts the search (9
    strobes before done against 5), done at 111.0 us, code 6 as without the dip, 1.16 % at done.
    The Icarus bench (make logic-bench, RTL and netlist) gained short and long dips in the wait,
    in a bit and before the 5th decision (each a restart), one just after it (ignored), and ok
    falling with cal_en; the old RTL fails 412 of its checks.
54. **VREF 0.42 V put the monitor's threshold above the supply** (review RV-8: VREF x 13/5 =
    1.092 V; the datasheet stated no VREF tolerance). The window for VREF +-5 %: below 1.08 V at
    0.42 V, and not below the supply at which the held-code trim search still finds its 1.08 V
    code at 0.38 V: 0.955 V, at fast_hot (sim match at vdd 0.88 to 1.08 V and VREF 0.38, 0.40,
    0.42 V at each corner: code 27 down to 0.955 V, 26 at 0.95 V; slow_cold 0.93 V, tt below
    0.88 V). A threshold of VREF x r needs r between 2.52 and 2.54 once offset and corners are
    counted, a window of 0.9 %. The old monitor's threshold had a sigma of 8.7 mV over 30
    samples at tt (1.025 to 1.060 V), 3 sigma wider than the window: its 13 units of 0.5/50
    (3.7 mV of it), its 4/2 pair and 1/4 load. First attempt, 33 units of 1/70 with an 8/4 pair
    and a 1/20 load: sigma 2.24 mV at tt; the supmon bench then read 0.965 to 0.973 V at VREF 0.38
    V and 1.067 to 1.075 V at 0.42 V, 6 to 9 mV above VREF x 33/13: its 200 us ramp moved 5 to
    7 mV/us past a monitor that answers in about 1 us. The bench now ramps to 0.9 V in 50 us and
    on to the supply in 400 us (0.45 to 1.05 mV/us), and read the static thresholds (1.0154 V at
    tt and VREF 0.4 V, against VREF x 33/13 = 1.0154 V). The kept design: two rhigh resistors
    of one width, 1392 and 900 um (r = 2.547, the window's middle once the corners' 4 mV spread
    is counted), the 8/4 pair and 1/20 load. Supmon bench (sim, schematic): 0.964 to 0.969 V
    at VREF 0.38 V, 1.015 to 1.020 V at 0.40 V, 1.066 to 1.071 V at 0.42 V over the three
    corners; 10 samples at fast_hot, VREF 0.38 V, 0.9585 to 0.9677 V; 10 at slow_cold, VREF
    0.42 V, 1.0648 to 1.0744 V; 30 samples at each gave sigma 2.8 and 3.0 mV, worst 0.9571 and
    1.0749 V. Powerup bench at 1.08 V through d_cosim (sim): done at 67.0 us with VREF 0.38 and
    0.42 V at slow_cold and fast_hot, codes 9 and 4, 27 and 19, within 1.2 %. The model's ok
    follows the same ratio (kok = 900/2292 in place of a fixed 1.045 V).
55. **The start-up's GDS carried 60 labels that are no ports** (review RV-9): the rhigh
    generator labels both ends of every segment unless asked not to (doports 1 by default), so
    Rw's subcell held R1_0..R1_29 and R2_0..R2_29. The kit's KLayout LVS deck (run_lvs.py, its
    default flat mode, the schematic netlist with its X prefixes dropped) failed on that GDS and
    passes on the new one; core and mirrors pass it too (run by hand on 2026-12-26). Fix:
    layout/startup.tcl calls the generator with doports 0. The rule script now counts, for each
    drawn cell, the labels other than its ports' on metal in the top cell (0 for each cell; 60
    on the old start-up), and rows hold each at 0.

## The quiet calibration path

56. **cal_en's edges kicked pb** (design review DR-13; note 22: 20 mV on pb, the sources 22 %
    low 0.1 us after cal_en fell). Cause: the switched four-cell calibration copy moved about
    96 fC onto pb at each edge, the preamp's and the monitor's tails about 12 fC each, against
    about 4 fC for 0.5 LSB. Fix: nothing on pb or the sinks' lines switches with cal_en. The
    copy is always on; the preamp's tail and the monitor's tail and pull-up mirror from a bias
    line of their own, pc (cbias: an NMOS copy of the core's diode, 1/8 of its W, into a 1/10
    PMOS diode, 0.125 uA at tt), whose kick reaches nb only through one device's gate-drain
    overlap; cal_en now switches the comparator and the monitor alone. To keep the quiescent
    current within 5 uA at tt with the copy on, the nref feed went from 2 uA to 1 uA (two feed
    cells into two half nref units, the sinks 1:1). First attempt, as the architecture planned:
    one cell into four times rcal (322 units, 0.80 MOhm): 16-LSB settling 6.13 us at slow_cold
    against the settling row's 6 us (sim codestep, schematic; 4.69 us before). In scratch copies
    of that deck an ideal 0.70 MOhm in place of rcal gave 3.87 us and rcal without the preamp's
    gate 4.87 us: rcal's own capacitance (322 units of rhigh over the field) put a pole at the
    comparator's input. Kept: two cells' current (1 uA at tt) into twice rcal (161 units,
    0.40 MOhm), the copy made of eight cells as four series strings of two (each string a 4/20
    device), so it matches like eight cells (sigma of source against copy 0.79 of a cell's,
    against 0.87 with the switched four-cell copy). Scratch runs: 4.5 us with two parallel cells,
    5.35 us with the eight-cell copy (more gate on pb); sim codestep at slow_cold: 5.39 us on the
    schematic. The outputs are 3.97/4 of the copy; the whole bench's target is VREF/R_cal. The
    logic keeps the comparator on for 4 cycles after the 5th decision, so the last code step has
    settled when cal_en falls and its edge moves the outputs by its own kick alone; done still
    comes 4 cycles later (34 cycles after ok, as before), 4 cycles after cal_en where 8 were
    needed. A planted fault (tests/faults/preamp_tail_on_pb.patch: the preamp's tail on pb)
    gives 1.9 and 1.2 LSB at the two edges at tt (kick bench, schematic) and is caught.
57. **The first kick figures read 0.55 to 0.66 LSB with nothing on pb switching.** The whole
    deck's move at cal_en falling was 0.86 % at tt; the kick bench's at cal_en rising 1.05 %.
    Cause: spikes some tens of ps wide on the outputs at the edge (and, in the kick bench's
    first version, at a strobe 2 us after it): as pb shifts by a microvolt within some tens of
    ps, the outputs' gates move their channel charge (the PSP model's charge partition), up to
    1 % of the current (about 10 nA) for about 50 ps, under 0.001 fC; the outputs' level moved
    0.02 % (scratch run of the whole deck at tt with the waveforms written). Fix: the benches read each output through a first-order
    filter of 20 ns (a current-controlled source into 1 MOhm and 20 fF), which passes any move
    over 0.1 us, such as the old kick, whole; the unfiltered peak is reported beside the kick
    rows (cal_kick_peak). The kick bench's first strobe comes 8 us after cal_en rises, as the
    logic's wait gives it.
58. **ok came 3 us later at slow_cold**, and done at 71.0 us in place of 67.0 us (sim
    whole_cosim, schematic): the monitor's tail now waits for pc, which follows the core's nb
    through cbias's 0.09 uA at slow_cold; ok rose 4.2 us after en (1.04 us at fast_hot, 1.72 us
    at tt), near a clock edge. The brown-out bench placed its dip at a fixed time over the 4th
    strobe: with the extracted cells ok caught the edge before (the 4th strobe at 43.0 us, not
    45.0 us) and the bench failed its own check (sign-off run of 4349369). Fix: the bench runs the
    power-up without the dip first and places the dip 1.4 us before that run's 4th strobe; the
    dipped run follows it. The calibration row's limit is 100 us.
59. **The redrawn mirror bank's first GDS had 243 problems** (Magic: parent and child disagree)
    and a cascode 20.7 um tall running into the PMOS row: the kit generator's w is the width of
    a finger, and the total had been passed. Fix: 7 and 10 um a finger with nf 2 or 1.
60. **The supply monitor let ok through at 0.896 V** (slow_cold, VREF 0.38 V, sign-off run of
    4349369: supply_monitor_vref_low missed, 0.955 V at least). On the bench's ramp the core
    started late, at 0.87 V; pc then fell and the monitor's tail turned on from fully off, and
    d2, which carries only M5's gate where d1 carries M3's and M4's, outran the mirror: M5 pulled
    pgb low for 0.5 us and ok rose (scratch run with the monitor's nodes written). With the tail
    on pb, as before, the tail was already half on when the core started, and the same run read
    0.9685 V. Tried in scratch copies of that run: cbias at twice the current, 0.884 V; 20 to
    100 fF on d2, 0.970 to 0.973 V; an NMOS gate of 2 um2 on d2, 0.899 V; of 5 um2, 0.970 V. A
    1/10 gate (10 um2) read 0.9708 V there, but slowed d2's fall in the brown-out bench's dip
    (0.16 V/us at slow_cold): ok stayed high past the 4th decision, 5 strobes, code 2 off,
    3.3 % (sim brownout --corner slow_cold). Kept: MC, a 1/5 NMOS gate on d2 (5 um2): brown-out
    9 strobes, the code as without the dip (scratch copies with 2.5 and 5 um2 alike); supmon
    bench at every corner and VREF, 10 samples at each end: 0.9610 to 1.0749 V, every row met
    (sim supmon, extracted core and start-up). The window between the two bounds (2 and 10 um2)
    is narrow; the drawn monitor (fifth stage) must keep d2's own capacitance as it is here.
61. **The extracted mirror bank kicked the outputs at cal_en's edges** (kick_rise 0.54 to 0.71 LSB
    at every corner; the power-up's kick peak 43 %, 0.21 LSB filtered at slow_cold; sign-off run
    of 4349369) where its schematic gave 0.02 to 0.04 LSB. Cause: the redrawn bank ran ical's
    strap between isrc1's and nf's over the whole row, 27 fF to each in the extraction; vc moves
    about 20 mV at an edge (the preamp's kickback), and nf moves nref and the sinks. Fix: ical
    between a vdd shield strap (joined to vdd at every vdd column) and the copy's own mid-node
    straps, and nf moved up beside pb: 6 fF to nf, 3 fF to pb, none to an output in the
    extraction; kick bench, extracted: 0.020 / 0.042 / 0.028 LSB at cal_en rising, 0.014 / 0.020 /
    0.015 LSB falling (sim kick at tt, slow_cold, fast_hot, before note 60's MC).
62. **A powerup run at slow_cold with VREF 0.38 V was voided at its operating point** (sign-off
    runs of 4349369 and of the commit after note 60's MC): with the supply at 0 V and VREF at
    0.38 V, ngspice's dynamic and true gmin stepping and its source stepping all failed, and its
    transient fallback found the point; the bench counts that as a failure (note 29). The run's
    figures were whole: code 9, done at 69.0 us. Fix: the whole deck starts its transient from
    every node at 0 V (uic), the state of an unpowered circuit, where the supply also starts:
    the same deck then gave code 9 and done at 69.0073 us, as with the fallback (scratch copy).

## CI's cost, second round

63. **CI took 214 CPU-minutes on a clean clone** of 2ae080f (the README's runs of the same
    sources read 160 to 197), over the 180-minute bound and near CI's 120-minute stop on 2
    processors. Where the time went (scripts/cputime.py over process accounting of a clean-clone
    `.ci/run` of 2ae080f, 229 CPU-minutes with scratch runs beside it): the three kit-cell decks
    4115 s, the 90 match runs 2063 s, the 15 mismatch samples 1892 s, the 1 ms ramp case 909 s,
    the supply monitor's 29 runs and its fault 669 s, offset 473 s, the powerup, mode and
    brown-out decks with the brown-out fault 1334 s, the start-up's 1 ms ramps 297 s. Causes,
    from ngspice's own counts (`rusage all` in scratch copies of the decks, several at once):
    - **Step limits where the circuit rests.** A transient's step limit defaults to its print
      step. The held-code benches (match, compliance, drift, the model's transistor runs) start
      each transient from an operating point at constant sources and stay there, yet took a
      step every 50 ns: a match run at tt took 20.8 s, and 10.7 s with a 1 us limit, with
      v(ical) at every search step and the figures the same to 6 digits; 5 us gained nothing
      more. The supply monitor's 490 us ramp, a step every 50 ns: 21 to 22 s a run; 7 to 8.5 s
      with a 200 ns limit, the threshold within 3 uV (slow_cold at VREF 0.42 V, sample 3;
      fast_hot at 0.38 V); 500 ns moved it by 1 to 2 uV and took 4 to 5.5 s, but leaves a coarser
      grid on a ramp of 1 mV a microsecond, so 200 ns is kept. The 1 ms ramp case: its first
      100 us took 8130 steps at the 20 ns limit and 3914 at 200 ns (trtol=7 changed nothing:
      the limit set them, not the truncation error); the whole case took 586 s of CPU against
      909 s for the CI run's beside it, with done's time, the code, the supply at the first
      strobe and every output the same to 6 digits; 1 us gave 54292 steps against 57509, the
      clock's edges setting the rest. The whole deck through d_cosim (tt, to the sleep
      reading): 12037 steps and 141 s at 20 ns, 8597 steps and 119 s at 100 ns, 8212 steps and
      117 s at 200 ns, every output the same to 6 digits at done and in sleep. The rest of its
      steps come with the clock: about 60 at each edge (10 at the edge's start, 35 while the
      crossing switches, 15 at its end), 109 a microsecond while the clock runs, 50 after it
      stops (a scratch run with the times written); edges of 1 ns in place of 10 ns took 8410
      steps against 8597, so the edge's length does not set them. The start-up's 1 ms ramp ran
      at the 100 ns limit that a failure at ss, -40 C had set (note 21): 500 ns gave t95 = 0,
      the same currents to 6 digits at every corner, and a quarter of the CPU time.
    - **The held-code search re-parsed its deck at every bit** (`reset` after alterparam), and
      every operating point first tried ngspice's plain Newton iteration, which converged at
      none of the 540 operating points of the 90 match runs of a sign-off run, before the gmin
      stepping that found each. Each bit now set on its source by `alter` (and on its
      parameter, for the resets that benches make after the search), no reset after the last
      bit, and `.options noopiter`: match runs of samples at fast_hot, slow_cold and tt that
      took 12.7, 14.5 and 9.3 s at the 1 us limit took 5.7, 9.3 and 4.5 s, with the same code,
      v(ical) at each step within 10 uV and the same sink and source figures.
    - **The kit-cell logic's charge tolerance.** At chgtol=1e-16 (note 6) the kit-cell deck
      cut at 12.9 us at tt took 7205 steps and 262 s; at 1e-15, 4427 steps and 169 s; at the
      default 1e-14, 2605 steps and 121 s. Whole decks at 1e-15 (three corners, beside the CI
      run of 2ae080f): 870, 909 and 832 s (tt, slow_cold, fast_hot) against 1374, 1443 and
      1297 s at 1e-16 in that run, with the same code (17, 7, 24), five strobes, done within
      0.5 ns and every output at done the same to 7 digits. The default 1e-14 stopped at
      slow_cold 6.0 us into the run ('timestep too small'), and so did 1e-15 with trtol=7 (at
      7.0 us; at tt at 14.9 us) and 3e-15 (at 37 us at slow_cold; tt and fast_hot ran through
      in 600 s): neither is used. The steps gather where the logic switches, 350 to 550 at
      each clock edge at 1e-16, 10 ps apart over some 3 ns; clock edges of 1 ns took 6874
      steps against 7205, the kick figure's filters taken out 4381 against 4427 at 1e-15, and
      ngspice's newtrunc option the same steps: none of these sets them.
    Fixes: a 1 us step limit in benches/held.inc, match.sp, drift.sp and model.tcl, with the
    search by alter and noopiter in held.inc; 200 ns in supmon.sp and ramp.sp; a 2000th of the
    ramp and at least 100 ns in startup.sp (500 ns on the 1 ms ramp, 100 ns as before on the 1
    us one); 100 ns in whole.sp and modes.sp; chgtol=1e-15 on the kit-cell run
    (benches/whole.tcl). Tried and not kept: signoff on 6 cores in place of its default (the
    same match run had taken 4.9 s of CPU alone, 5.1 to 5.9 s with four at once and 6.0 to 7.4 s
    with eight, but a clean-clone run of b1b2a3c with it took 147.5 CPU-minutes against 147.2
    for 191e28f without it, and 2.5 min more wall time); a 100 ns limit on the offset bench (11
    % less CPU, offset_mv moved in its 4th digit) and on the kick bench (22 % less, the kick
    figures moved in their 3rd digit); the default chgtol on the kick bench (20 % less, the kick
    figures 1 % off); the kick bench's cal_en edges 50 us earlier (tt and fast_hot the same to 6
    digits, but slow_cold's kick_rise moved from 0.042196 to 0.042251 LSB); noopiter on the
    offset bench (no gain, offset_mv moved in its 4th digit). The figures of signoff's table (5
    significant digits) that moved, each row still met, compared with the CI run of 2ae080f:
    function and function_tt 0.95154 to 0.95153 %, accuracy and accuracy_stretch 0.95155 to
    0.95153 %, line's least 0.7365 to 0.73653 %, quiescent 4.4054 to 4.4053 uA,
    quiescent_corners 3.0043 and 7.5739 to 3.0042 and 7.5738 uA, compliance 0.23099 to 0.231 %,
    brownout_accuracy 0.90138 to 0.90135 %, vref_accuracy's least 0.12293 to 0.12295 %,
    accuracy_slow_cold's least 0.54784 to 0.54786 %, model_agreement 1.0962 to 1.0964 %
    (slow_cold) and its least 0.22295 to 0.22285 % (tt), supply_monitor_vref_low's greatest
    0.97016 to 0.97017 V: each a move of at most 4e-5 of the current or voltage it is read from
    (the errors in %, at most 2e-6 of a current), within ngspice's reltol of 1e-4. bridge_dev
    1.4637e-05 % at slow_cold to 1.0102e-05 % at tt, and bridge_done_time's least 0 to 1e-05 us
    (slow_cold): the two runs' difference in the 7th digit of a current and 10 ps of done's
    time. cal_kick_peak 3.2196 to 3.2081 % at tt (2.9272 to 2.9232 % at fast_hot): the
    unfiltered peak of a spike some tens of ps wide follows where the steps fall.
    Result, not the aim: clean-clone runs of 8fd97da took 160.8 and 158.6 CPU-minutes (28 min
    50 s and 27 min 40 s), over the 150 set for this round; the same benches had taken 147.2 and
    147.5 an hour before (191e28f, b1b2a3c), most parts 5 to 15 % shorter. What is left, by
    ngspice's counts: the kit-cell decks' steps at each clock edge (above), the d_cosim decks'
    60 steps an edge, and the held-code benches' operating points, about 1000 iterations of gmin
    stepping each (7 of them: 7.1 s of a 9.3 s match run at slow_cold).

## Power-on reset

64. **With en tied to the supply the logic powered up stuck, or done on an unsearched code.**
    The whole circuit with the logic on kit-cell transistors, en tied to vdd through 1 kOhm, a
    1 us ramp to 1.2 V, tt, the 8 fixed-seed mismatch samples (bench por, `signoff sim
    signoff/records/por.toml por --corner tt`, before the mend): samples 1, 2 and 5 never raised
    done within 110 us of the supply passing 1.08 V; sample 4 searched (done 68.1 us, 0.85 %);
    3, 6 and 7 stopped at a clock edge ('timestep too small', note 66). The same samples run to
    5 us after the supply passes 1.08 V with the deck's 20 ns step limit (bench por_state, before
    the mend, with en standing for por_n): 6 of 8 had cal_en = 0 there, off the reset state (a
    flop's power-up state turns on numerical noise as much as on mismatch, so the two runs need
    not agree sample by sample). A run of the same case with another bench set-up saw 6 of 8 off
    the sequence, 4 of them with done = 1 at once on codes 16 to 23, 0.5 to 10.2 % off. Cause: every flop's reset was en alone, so with en at the
    supply from the start the reset was never asserted and the flops kept what the ramp left
    them (fin or quit set stops the state clock for good; step 6 or 7 skips the search). The
    sample without mismatch comes up clean, and every run that showed the logic's power-up on
    transistors raised en from a driver at 1.08 V. The d_cosim ramp case passed because en's
    first value, 0 V at time zero, was a falling edge from x that reset every flop in Icarus, an
    edge no flop sees on silicon. Fix: a power-on reset, the leaf por: a NOR latch whose output
    por_n joins en in every flop's reset (rtl/sar.sv: rst_n = en & por_n); lowv clears the
    latch, ok (core running and the supply above the monitor's threshold) sets it. lowv is x
    squared by two kit inverters; x is pulled up by a pb copy of the core's current (Mu) and,
    while okc = 0, by Mk, and pulled down by an nb copy (Md) through Ms, whose gate sits at 2/3
    of the supply from three equal PMOS diodes in their own wells. While por_n = 0 with en high,
    cal_en is 1, so the monitor runs and its ok can release the latch. The d_cosim decks take en
    through a bridge of their own whose threshold a deck sets: in the ramp case, where en is
    tied, en reads 1 from time zero, so the only reset its logic gets is por_n from the
    transistor cell. The reset bench in Icarus gained an instance with en high from time zero
    and por_n low from 1 ns: it holds its reset values (cal_en 1) and then waits for ok; the
    same bench on a copy of the RTL whose reset is en alone counts 8 unknown outputs, and the
    ramp case with the design before the mend (en read high from time zero) named unknown
    outputs from 0.001 ns on (run stopped at 0.5 ms, sim at fast_hot). After the mend: the 8
    samples of por_state in their reset state with por_n released (signoff sim, and CI); the
    same 8 run to done (make por on 2fe91f7, extracted core, start-up and mirrors): done 68.106
    us after the supply passes 1.08 V in each, 5 strobes, codes 16 and 17, worst output 0.36 to
    1.34 % off at done; the ramp case at fast_hot (sim) as before the mend: 1.4027 %, code 24,
    first strobe at 1.0389 V, done 18.824 us after 1.08 V.
65. **The first power-on reset detectors never asserted on a 1 ms ramp at tt** (scratch runs of
    the analog cells with cal_en = en and code 16, 1 us and 1 ms ramps at tt, slow_cold,
    fast_hot and both crossings, extracted core, start-up and mirrors). First, x pulled up by a
    chain of long PMOS (gates at vss) against a copy of the core's current alone: the
    weak-inversion core already runs at full current from about 0.55 V at tt, and its copy beat
    the chain's subthreshold current from 0.26 V, so x stayed low, the latch came up released
    at 0.14 V and was never cleared. Ratio detectors without a reference current (a diode stack
    mirrored against a long pull-up; a divider tap on a wide NMOS against a long PMOS chain)
    left x low from 0.3 V up at every corner: below about 0.5 V the NMOS side's subthreshold
    current wins, since |VTP| is above VTN. Kept: both of x's currents from the core (pb and nb
    copies, 1/27 and 1/6 of its diodes), so their ratio holds at every corner, and Ms at 2/3 of
    the supply in series with the pull-down, so that x falls only once the supply is up as well:
    with Ms at 0.15/5 it passed Mu's current with t1 at 0.29 V (x low at 0.47 V at tt); at
    0.15/50, x falls at 0.70 to 0.85 V on the 1 ms ramp at each of the five corners. Mcx, first
    64 um2 to hold x through a fast ramp, delayed the release 3 to 7 us after the 1 us ramp at
    each corner (Ms's 50 nA discharging it); the ramp itself holds x high (the core is off, Mu
    sees pb lag), so Mcx is 4 um2: released 1.3 to 2.6 us after the ramp's start, with ok.
66. **Five of the eight mismatch samples of the run to done stopped at a clock edge** (bench
    por, after the mend): 'timestep too small' at 63 or 69 us, node en or clk, the run voided;
    the same on the design before the mend. The whole deck's 100 ns step limit (note 63),
    copied into benches/por.sp, was the cause: sample 1 with a 20 ns limit ran through (done
    68.1063 us, code 16, 990 s of CPU), as it did with 100 fF in place of 20 fF on en and clk;
    rshunt=1e12 still stopped. Fix: a 20 ns limit in benches/por.sp, the input pins as the
    bench describes them.
67. **The whole bench's run with the logic on kit-cell transistors stopped at slow_cold** (CI
    run of 8b2a167, the first with the power-on reset): 'timestep too small' 70 us into the
    run, at done's clock edge, node f_k0 (an output's 20 ns filter), the run voided and the
    sign-off failed; the same deck had run through in every CI run of the commits before (note
    63's 100 ns step limit). The cell por adds gate loads on pb and nb and one more input to
    the logic, enough to move where the steps fall. Fix: the 100 ns limit stays on the d_cosim
    runs of benches/whole.sp, and the run on kit-cell transistors takes 20 ns (whole.tcl sets
    tmaxs), as benches/por.sp does (note 66).
