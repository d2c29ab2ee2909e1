gannet-bias: design review table
================================

The one table of every review finding: the design review of the plan (DR-1 to DR-10), its second
round (DR-11, DR-12), the second review's two cases, the review of the first whole circuit (RV-1
to RV-6), the cases found at the crossings (XR-1 to XR-3), the review of the built specification
(RV-7 to RV-9; RV-11, the power-on reset), and the third round on the plan's next stages (DR-13, the quiet calibration
path, closed; DR-14 to DR-17, open: they belong to the re-calibration on wake, not built yet). Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.

Runs: "CI" is ``signoff run signoff/gannet.toml`` inside ``.ci/run`` on a clean clone (its date and
commit are in the README); "sim" is ``signoff sim signoff/gannet.toml BENCH --corner C``; "crossings"
is ``make crossings``. Unless a row says otherwise, core, startup and mirrors are simulated from
their C-only extraction and the other cells from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-1
     - Output mirrors sized at the wrong corners: sinks fail matching at slow_cold and compliance at
       fast_hot
     - high
     - NMOS bottoms 14/30 (420 um2, three series devices), W/L 0.47; nref of two units in the
       centroid; its own line in the budget
     - rows matching, matching_slow_cold (30 samples) and compliance (every corner), CI; the mirror
       bank's own configuration (signoff/mirrors.toml, sigma at slow_cold, extracted)
   * - DR-2
     - PMOS outputs share the core's inversion level and match at the limit
     - medium
     - sources and cal copy are 4/10 core units, 80 um2 a source
     - rows matching_sources and matching_sources_slow_cold, CI
   * - DR-3
     - Trim range leaves out real terms; the code rails
     - high
     - K = 16, switch R_on 0.04 LSB; then (RV-3) a fifth of the core resistor in rsil, whose
       temperature coefficient takes out part of x's PTAT span (design notes 16); R0 then halved
       with the core at 1 uA a branch, fixed part 23.5 units (design notes 20)
     - row code_margin (code 2..29, 30 samples at slow_cold and fast_hot), CI; crossings
       (``make crossings``, 2026-12-26): codes 5 to 26; row trim_dnl (the model bench's fit of
       the trim law, every step within 0.5 LSB, every corner) and its planted fault
       trim_short_segment, CI; ``make yield`` (codes 5 to 25 over -40 to 85 C)
   * - DR-4
     - The search decides before the core settles
     - high
     - 4 cycles a bit, one strobe in the last, code 16 through a 4-cycle wait; the core's PMOS
       diode at two units (1 uA a branch) doubles the gm that drives pb's unit gates, and the
       preamp's tail leaves the unit size (design notes 20): 0.1 LSB after a 16-LSB step in
       4.9 us at slow_cold (was 9.5 us) against 3 cycles (6 us)
     - row settling (codestep bench, slow_cold), CI; crossings: at most 5.1 us; rows calibration,
       function and accuracy with samples at tt and slow_cold, CI
   * - DR-5
     - The weak injector breaks the line
     - high
     - injection into the 1x diode stack, shunted once the core runs; the injector itself is a
       log-compressed, cascoded source, I = n UT ln(K I_1 / I) / R, from a rail-fed stack
       (design notes 32: three attempts, the third kept): 14.7-37.6 nA at 1.32 V, moving
       8.6-9.3 % from 1.08 V
     - row line (every corner), CI; rows weak_injector_high and weak_injector_move (injector
       bench, extracted), CI; row weak_injector in signoff/startup.toml; startup bench inj_na
   * - DR-6
     - Compliance and match at a current never carried
     - medium
     - both benches first find the calibrated code by a trim search with the logic's rule
     - compliance and match print the code they held, CI
   * - DR-7
     - A code step measures switch feedthrough, not the loop
     - medium
     - stability injects a 2 % current step at rs; dummy half switches and slow gate inverters in
       the trim
     - rows stability and code_step_kick (at most 0.25 LSB, every corner), CI
   * - DR-8
     - Start-up and calibration times undefined at the ramp's ends
     - medium
     - t_ref = tramp x 1.08 / vdd from the stimulus; t95 against a separate started copy; the
       start-up bench limits its step to 100 ns so that a 1 ms ramp is simulated through
       (design notes 21)
     - tcltest settle.test; row startup_time at every corner with 1 us and 1 ms ramps, CI
   * - DR-9
     - Wrong code latched when VREF is absent or en toggles in sleep
     - medium
     - en is the enable and reset; VREF valid from en rising to done; code 31 after done means
       out of range
     - modes bench through d_cosim at tt, rows modes_noref_*, modes_enlow_done, modes_recal_*,
       modes_ovr_*, CI; the logic's bench around the model (row logic_bench: VREF absent at en
       rising, en cycled, the clock stopped mid-search and after done), CI
   * - DR-10
     - Mismatch statistics at the easy corner, inside their own noise
     - medium
     - rows with samples at slow_cold
     - rows matching_slow_cold, matching_sources_slow_cold (30 samples), accuracy_slow_cold
       (5 samples, logic through d_cosim), code_margin, CI
   * - DR-11
     - Everything through a bridge drops the transistor-logic run that the calibration row names
     - high
     - ``whole`` is a command bench: at a corner the logic on kit transistors gives every figure,
       the d_cosim deck gives the difference; a mismatch sample runs the d_cosim deck alone
     - rows bridge_dev (0.1 %) and bridge_code (0) at every corner, CI
   * - DR-12
     - The bridge shows an unknown logic state as a clean level
     - medium
     - the wrapper has an output that is high while any logic output is x or z; the deck fails the
       run on it
     - ``make unknown-test`` in CI: the product's netlist passes, a patched copy whose flops hold
       x fails, naming the output; the logic's bench around the model counts a case on the same
       flag (row logic_bench), CI
   * - second review 1
     - A core that never starts could pass both start-up rows
     - high
     - the band is centred on a separate copy started by its initial state; a trace that does not
       end within 5 % of it fails
     - tcltest 'stuck'; rows startup_time and startup_zero, CI
   * - second review 2
     - Leaving trim override was undefined
     - medium
     - override is a multiplexer that never alters the held code and forces cal_en low; leaving it
       with no search completed gives done = 0 and code 16 until en is cycled
     - Icarus sar_tb (RTL and netlist); rows modes_left_code and modes_left_done (through d_cosim),
       CI; the logic's bench around the model (override after done, mid-search and left), CI
   * - RV-1
     - The whole bench's cost: 195 CPU-min in CI, 130 of them in ten accuracy samples
     - high
     - the d_cosim deck for samples (about 2 min in place of 15); later the decks of one corner
       side by side and the longest rows first (design notes 49); then the kit-transistor deck
       to done, the d_cosim decks at the default charge tolerance, samples to their sleep reading
       (design notes 51, 52)
     - CI wall time and CPU-minutes in the README, from a clean clone (a65b533: 21 min 51 s,
       151 CPU-min after design notes 51 and 52, against 167 for 8873583 on the same machine;
       over the 100 CPU-min aim)
   * - RV-2
     - Leaf cells that a reviewer cannot read: grids of devices joined by labels
     - medium
     - core, startup, mirrors, preamp and latch redrawn as wired xschem schematics with size reasons
       beside the devices; only trim and rcal stay typed out by their script
     - the netlists xschem writes were compared once with the old ones as graphs (model, sizes,
       terminal nets, port order): the same, device for device, for the five cells; the startup,
       stability, offset and compliance benches at tt printed the same figures (design notes 27)
   * - RV-3
     - The trim range: codes 1 and 31 in samples
     - medium
     - as DR-3
     - as DR-3
   * - RV-4
     - The README called the outputs 1 uA
     - low
     - the outputs track VREF over R_cal; the README says so where it first describes them and
       gives the absolute currents
     - README, results table (absolute currents from CI)
   * - RV-5
     - The outputs were not valid when done rose (22 % off 0.1 us after)
     - high
     - the logic waits 8 cycles between cal_en falling and done rising (design notes 22)
     - the whole bench reads its at-done figures 0.1 us after done: rows function_tt and function,
       CI; Icarus sar_tb checks the wait
   * - RV-6
     - The search could decide below the supply range (en tied to a slow ramp)
     - high
     - a supply monitor holds ok low until vdd x 5/13 passes VREF, about 1.04 V (design notes 23);
       since RV-8 vdd x 900/2292, 1.016 V at VREF 0.4 V (design notes 54)
     - row supply_monitor (1.0 to 1.07 V, every corner), CI; the ramp case through d_cosim at
       fast_hot with a 1 ms ramp and en tied to the supply (run by the whole bench beside its
       decks), row ramp_accuracy, CI; planted fault supmon_tap (now the divider's two lengths
       swapped) caught by supply_monitor
   * - XR-1
     - The start-up oscillated at ss, -40 C, 1.32 V: the sense sat at its threshold
     - high
     - the sense copy of MN1 at 1:1 (design notes 17); since replaced by the PMOS-side sense
       (design notes 30): one injector pulse in a trace of that corner
     - crossings (slow_cold_hi): stability, compliance, match and codestep run; startup and restart
   * - XR-2
     - The strong injector never acts at fast_hot: with MN1's VGS near 64 mV the sense cannot tell a
       stopped core from a running one; and it leaked 1.5 nA from pb there once the core ran
     - low
     - the core-running sense moved to the PMOS side (a 0.5/10 copy on pb against a rail-fed
       pull-down), and a PMOS lifts the injector's middle node to vdd while it is off (design
       notes 30, 31)
     - rows strong_injector and strong_injector_leak (injector bench, extracted), CI; rows
       startup_time and startup_zero at every corner, CI; crossings
   * - XR-3
     - At the ss_res_bcs crossing at -40 C ok followed the supply to 0.54 V: below about 0.6 V
       the monitor's comparator is off and pgb and okc sit mid-rail
     - medium
     - four 0.15/10 PMOS in series, gates at vss, hold pgb at vdd until M5 takes it down
       (design notes 38)
     - crossings (ss_res_bcs and ff_res_wcs at -40 and 85 C, slow_cold_hi, fast_hot_lo): row
       supply_monitor, 1.043-1.047 V; row supply_monitor at every corner, CI
   * - RV-7
     - The search never decided below the supply range only at its start: a dip to 0.9 V for 3 us
       over the 4th strobe at slow_cold (held-out run, logic through d_cosim) ended on code 5 for
       6, 3.3 % off, with done = 1; the outcome depended on which decision the dip met
     - high
     - the monitor watches the whole search: ok is the first synchroniser flop's asynchronous
       clear, so a dip between two edges is kept; ok low from the wait to the first cycle after
       the 5th decision restarts the search from its wait (design notes 53)
     - brown-out bench through d_cosim at slow_cold (the same dip, beside the same power-up
       without it): rows brownout_code (code difference 0), brownout_restart (strobes before done,
       9 against 5), brownout_accuracy, brownout_done (reported), CI; planted fault
       sar_restart_ignored (the second flop holding ok) caught by brownout_restart; Icarus sar_tb
       (RTL and netlist): short and long dips in the wait, in a bit, before the 5th decision, and
       after it (ignored), and ok falling with cal_en
   * - RV-8
     - VREF at 0.42 V (+5 %) at slow_cold, 1.08 V: the threshold VREF x 13/5 = 1.092 V lay above the
       supply, ok never rose and done stayed 0; when VREF fell at sleep entry ok rose and the
       search ran against 0 V to code 31. No VREF tolerance was stated
     - high
     - VREF +-5 %: the threshold VREF x 2292/900 (two rhigh lengths of one width, 1392 and 900 um)
       lies below 1.08 V with VREF 0.42 V and above 0.955 V with VREF 0.38 V, the lowest supply at
       which the held-code trim search still finds its 1.08 V code (fast_hot); the pair and load
       enlarged for a third of the offset, and the supmon bench ramps slowly through the
       threshold so that it reads the static value (design notes 54); the datasheet states the
       tolerance
     - rows supply_monitor_vref_high (at most 1.08 V at VREF 0.42 V, every corner, and 10 samples
       at slow_cold) and supply_monitor_vref_low (at least 0.955 V at VREF 0.38 V, every corner,
       and 10 samples at fast_hot), supply_monitor (1.0 to 1.07 V at VREF 0.4 V), CI; rows
       vref_calibration and vref_accuracy (powerup bench through d_cosim at 1.08 V, VREF 0.38 and
       0.42 V, slow_cold and fast_hot), CI; planted fault supmon_tap (the two lengths swapped)
       caught by supply_monitor
   * - RV-9
     - The start-up's GDS carried 60 text labels that are no ports (R1_0..R1_29, R2_0..R2_29 in
       the Rw subcell, left by the rhigh generator): the kit's KLayout LVS deck failed on it, and
       in a macro they would become stray pins
     - low
     - the generator is called with doports 0; only the ports' labels, on metal in the top cell,
       remain in every drawn cell (design notes 55)
     - rows core_stray_labels, startup_stray_labels, mirrors_stray_labels (the rule script's count
       of labels other than the ports' on metal in the top cell, 0 each), CI; the kit's KLayout
       LVS deck (run_lvs.py, flat) on the three cells: PASS each, FAIL on the old start-up
       (design notes 55)
   * - RV-11
     - en tied to the supply: the logic powered up stuck, or done on an unsearched code
     - high (closed)
     - power-on reset por joins en in every flop's reset (design notes 64-66)
     - row por_reset_state, ramp case, reset bench, CI; make por
   * - DR-13
     - No listed means brings the cal_en kick on pb to 0.5 LSB inside the quiescent limit (about
       120 fC at each edge against 4 fC; 20 mV measured, design notes 22)
     - high (closed)
     - nothing on pb or the sinks' lines switches with cal_en: the calibration copy always on,
       eight core cells as four series strings (two cells' current) into rcal of 161 units; the
       preamp's and the monitor's tails on their own bias line pc (cbias); the nref feed halved
       to 1 uA for the quiescent current; cal_en falls 4 cycles after the last decision. The
       plan's one cell into four times rcal was tried first and missed the settling row (6.13
       against 6 us); the charge budget stands beside the devices (about 0.1 fC an edge at tt).
       Design notes 56 to 62, the budget in gannet-bias: accuracy budget
     - rows cal_kick (whole bench, the power-up's cal_en fall, every corner: 0.016 / 0.011 /
       0.020 LSB), kick_rise and kick_fall (kick bench, both edges, every corner: at most 0.042
       and 0.020 LSB), cal_kick_peak (reported), quiescent at tt (4.41 uA) and quiescent_corners
       (3.00 / 7.57 uA), CI of b5d4777; the planted fault preamp_tail_on_pb (the preamp's tail on pb) caught
       by kick_rise; accuracy_mismatch, accuracy_slow_cold, matching and code_margin met
   * - DR-14
     - The tracking's end rule moves the code on the commonest wake (strobe 1, step up, strobe 0,
       step back: a 1.4-2.2 % dip for a step's time)
     - high (open)
     - the plan's fix: a second comparison against an R_cal tap a little less than an LSB down,
       so a code that is still right does not move
     - not built; its case (the wake with VREF unchanged, every corner) comes with the
       re-calibration on wake
   * - DR-15
     - An interrupted re-calibration throws away a good code while the outputs are in use
     - medium (open)
     - the plan's fix: the held code in its own register; release, override, ok falling or a rail
       restores it through a multiplexer with no clock, and raises a flag
     - not built; its cases go into the logic's bench around the model and the whole circuit
   * - DR-16
     - The bench's VREF steps leave the time budget and the supply monitor's range (0.42 then
       0.38 V is a 5-7 LSB move; the old threshold at 0.42 V was above 1.08 V)
     - medium (open)
     - the plan's fix: the sequence 0.40, 0.42, 0.40, 0.38 V, each move about 3 LSB; the
       re-calibration never waits on ok; reference codes from the held-code trim search. The
       threshold part is closed by RV-8 (VREF 0.42 V starts the search at 1.08 V)
     - not built; the wake rows come with the re-calibration on wake
   * - DR-17
     - The planned wake bench does not fit CI, and the new logic never runs on transistors
     - medium (open)
     - the plan's fix: the wakes appended to the d_cosim deck that each corner runs, accuracy over
       mismatch through the power-up samples and a code-agreement row; the wake with the logic
       on kit transistors as a make target. CI was first brought to fit (design notes 51, 52)
     - not built; CI's wall time and CPU-minutes in the README
