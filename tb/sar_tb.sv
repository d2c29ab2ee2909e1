// Self-checking bench of gannet_sar (the RTL, or the synthesised netlist with the kit's cell
// models: the same bench compiles against either).
//
// Comparator model: the ideal code of the core is target + 0.5 (higher code = more resistance =
// less current), so the current is too high (cmp = 1) while the trial code <= target, and the
// search must end on code = target. cmp is the SR latch's output: it takes its value 50 ns after
// the strobe rises. The model is stricter than the SR latch: cmp is X until the first strobe,
// X again from 200 ns after each decision edge until the next strobe, and X whenever cal_en is 0
// (comparator unpowered), so a decision taken at any other edge, or with the comparator off,
// shows as an X code.
//
// Checks: every target 0..31 ends on its code at the 26th clock edge after ok (2 synchroniser +
// 4 wait + 5 x 4), with cal_en falling at the 30th (4 cycles of the last step's settling) and done
// rising at the 34th (4 more cycles);
// the code, done, cal_en and strobe in every clock phase of the search and of the settling; the
// trial code at each strobe; 5 strobes a search, none after the 5th decision; the state clock
// (the GCLK of u_cg_state) runs through the settling and stops at done; ovr_en in the middle of a
// search, during the settling, during the wait for ok and from en rising; override pulses after a
// completed search, clock running and stopped; en pulsed after done (a new search), with ok low
// and with ok staying high; ok low during a search (a supply dip, review RV-7): short dips between
// two edges in the wait, in a bit and just before the 5th decision, longer dips over a strobe,
// each restarting the search from its wait, and a dip just after the 5th decision, which is
// ignored; ok falling with cal_en, as the monitor gives it.
// por_n, the power-on reset, is held high: en resets the logic here, and the reset bench
// (tb/sar_reset_tb.sv) drives por_n.
// Prints "failures = N"; exits non-zero when N > 0.

`timescale 1ns / 1ps

module sar_tb;

  localparam realtime T = 2000.0;   // 500 kHz
  localparam int LAST_EDGE = 26;    // the 5th decision's clock edge after ok rises
  localparam int CAL_EDGE = 30;     // cal_en falls at this clock edge after ok rises
  localparam int DONE_EDGE = 34;    // done rises at this clock edge after ok rises

  logic       ph = 1'b0;            // free-running phase; clk = ph while clk_run
  logic       clk_run = 1'b1;
  logic       clk;
  logic       en = 1'bx, ok = 1'b0, ovr_en = 1'b0, cmp = 1'bx;
  logic [4:0] trim_ovr = 5'd0;
  wire  [4:0] code;
  wire        done, cal_en, strobe;

  int failures = 0;
  int target = 0;

  always #(T / 2) ph = ~ph;         // rises at T/2 + n T
  assign clk = ph & clk_run;        // clk_run changes only while ph = 0

  gannet_sar dut (
      .clk(clk), .en(en), .por_n(1'b1), .ok(ok), .ovr_en(ovr_en), .trim_ovr(trim_ovr), .cmp(cmp),
      .code(code), .done(done), .cal_en(cal_en), .strobe(strobe)
  );

  wire gclk = dut.u_cg_state.GCLK;  // the SAR's state clock

  // ---- comparator with its SR latch ----
  task automatic latch_decide(input logic [4:0] trial);
    #50 cmp = (cal_en === 1'b1) ? (int'(trial) <= target) : 1'bx;
    #(T + 150.0) cmp = 1'bx;
  endtask
  always @(posedge strobe) begin
    if (cal_en === 1'b1) begin
      fork
        latch_decide(code);
      join_none
    end
  end
  always @(cal_en) if (cal_en !== 1'b1) cmp = 1'bx;

  // the monitor's ok falls 50 ns after cal_en does (it is powered by cal_en), when asked
  bit ok_follows_cal_en = 1'b0;
  always @(negedge cal_en) if (ok_follows_cal_en) #50 ok = 1'b0;

  // ---- records ----
  realtime    strobe_rise[$], strobe_fall[$], done_rise[$], gclk_rise[$];
  logic [4:0] strobe_code[$];
  always @(posedge strobe) begin
    strobe_rise.push_back($realtime);
    strobe_code.push_back(code);
  end
  always @(negedge strobe) strobe_fall.push_back($realtime);
  always @(posedge done) done_rise.push_back($realtime);
  always @(posedge gclk) gclk_rise.push_back($realtime);

  task automatic clear_records();
    strobe_rise.delete(); strobe_fall.delete(); strobe_code.delete();
    done_rise.delete(); gclk_rise.delete();
  endtask

  // ---- helpers ----
  task automatic check(input bit cond, input string msg);
    if (!cond) begin
      failures++;
      $display("FAIL t=%0.1f us (target %0d): %s", $realtime / 1000.0, target, msg);
    end
  endtask

  task automatic check_out(input logic [4:0] c, input logic d, input logic ce, input logic s,
                           input string where);
    check(code === c && done === d && cal_en === ce && strobe === s,
          $sformatf("%s: code %b done %b cal_en %b strobe %b, expected %b %b %b %b",
                    where, code, done, cal_en, strobe, c, d, ce, s));
  endtask

  function automatic realtime next_rise(input realtime t);   // first clk rise after t
    return T / 2 + T * ($floor((t - T / 2) / T) + 1);
  endfunction

  function automatic approx(input realtime a, input realtime b);
    return (a - b < 1.0) && (b - a < 1.0);
  endfunction

  // trial code applied in cycle k (1-based, cycle k runs from edge k to edge k+1 after ok)
  function automatic logic [4:0] code_in_cycle(input int k, input int tgt);
    logic [4:0] c;
    int decided;                     // decisions taken before cycle k
    decided = (k < 10) ? 0 : ((k - 10) / 4 + 1);
    if (decided > 5) decided = 5;
    c = 5'd0;
    for (int i = 0; i < decided; i++) begin
      automatic int b = 4 - i;
      if (((c | (5'd1 << b)) <= tgt)) c = c | (5'd1 << b);
    end
    if (decided < 5) c = c | (5'd1 << (4 - decided));
    return c;
  endfunction

  // put en low for n cycles, check the reset outputs, release en in a low phase
  task automatic reset_pulse(input int n);
    @(negedge ph);
    #200 en = 1'b0;
    #1 check_out(5'd16, 1'b0, 1'b0, 1'b0, "en low");
    repeat (n) begin
      @(posedge ph); #(T / 4) check_out(5'd16, 1'b0, 1'b0, 1'b0, "reset, high phase");
      @(negedge ph); #(T / 4) check_out(5'd16, 1'b0, 1'b0, 1'b0, "reset, low phase");
    end
    @(negedge ph);
    #300 en = 1'b1;
  endtask

  // One search from en rising. ok rises after ok_cycles falling edges, in the low phase or
  // (ok_high) in the high phase; keep_ok: ok is already 1 at en rising.
  task automatic search(input int tgt, input int ok_cycles, input bit ok_high, input bit keep_ok);
    realtime t_ok;
    target = tgt;
    ovr_en = 1'b0;
    if (!keep_ok) ok = 1'b0;
    reset_pulse(2);
    clear_records();
    if (keep_ok) begin
      t_ok = $realtime;           // the synchroniser sees ok from the release of the reset
    end else begin
      repeat (ok_cycles) begin
        @(negedge ph); #(T / 4) check_out(5'd16, 1'b0, 1'b1, 1'b0, "waiting for ok");
      end
      @(negedge ph);
      if (ok_high) begin @(posedge ph); #300; end else #300;
      ok = 1'b1;
      t_ok = $realtime;
    end
    follow(tgt, t_ok, 1);
  endtask

  // The checks of a search that ok (rising at t_ok) starts, from cycle k0 on: cycle k runs from
  // the k-th clock edge after t_ok to the next. After a restart k0 = 2 (the first cycle still
  // shows the state before it), and the records are cleared at the start of that cycle.
  task automatic follow(input int tgt, input realtime t_ok, input int k0);
    realtime e1, t_done;
    int gclk_after;
    e1 = next_rise(t_ok);
    if (k0 > 1) begin
      #(e1 + (k0 - 1) * T + 1.0 - $realtime);
      clear_records();
    end
    // cycle by cycle: high phase at +T/4, low phase at +3T/4
    for (int k = k0; k <= DONE_EDGE + 12; k++) begin
      automatic realtime th = e1 + (k - 1) * T + T / 4;
      automatic bit strobe_cyc = (k >= 9) && (k <= 25) && ((k - 9) % 4 == 0);
      #(th - $realtime);
      if (k < LAST_EDGE) begin
        check_out(code_in_cycle(k, tgt), 1'b0, 1'b1, strobe_cyc, $sformatf("cycle %0d high", k));
        #(T / 2) check_out(code_in_cycle(k, tgt), 1'b0, 1'b1, 1'b0, $sformatf("cycle %0d low", k));
      end else if (k < CAL_EDGE) begin
        check_out(tgt[4:0], 1'b0, 1'b1, 1'b0, $sformatf("settling, comparator on, cycle %0d high", k));
        #(T / 2) check_out(tgt[4:0], 1'b0, 1'b1, 1'b0, $sformatf("settling, comparator on, cycle %0d low", k));
      end else if (k < DONE_EDGE) begin
        check_out(tgt[4:0], 1'b0, 1'b0, 1'b0, $sformatf("settling, cycle %0d high", k));
        #(T / 2) check_out(tgt[4:0], 1'b0, 1'b0, 1'b0, $sformatf("settling, cycle %0d low", k));
      end else begin
        check_out(tgt[4:0], 1'b1, 1'b0, 1'b0, $sformatf("after done, cycle %0d high", k));
        #(T / 2) check_out(tgt[4:0], 1'b1, 1'b0, 1'b0, $sformatf("after done, cycle %0d low", k));
      end
    end
    // timing of done, strobes, state clock
    check(done_rise.size() == 1, $sformatf("done rose %0d times", done_rise.size()));
    t_done = e1 + (DONE_EDGE - 1) * T;
    if (done_rise.size() > 0)
      check(approx(done_rise[0], t_done),
            $sformatf("done rose at %0.3f us, expected %0.3f us (%0.3f us after ok)",
                      done_rise[0] / 1000.0, t_done / 1000.0, (t_done - t_ok) / 1000.0));
    // the strobes, where the record holds the whole search (k0 before the first strobe)
    if (k0 < 9)
      check(strobe_rise.size() == 5, $sformatf("%0d strobes in the search, expected 5", strobe_rise.size()));
    else
      check(strobe_rise.size() == 0, $sformatf("%0d strobes after cycle %0d", strobe_rise.size(), k0));
    for (int i = 0; i < strobe_rise.size() && i < 5; i++) begin
      automatic realtime ts = e1 + (8 + 4 * i) * T;
      check(approx(strobe_rise[i], ts),
            $sformatf("strobe %0d rose at %0.3f us, expected %0.3f", i, strobe_rise[i] / 1000.0, ts / 1000.0));
      if (i < strobe_fall.size())
        check(approx(strobe_fall[i], ts + T / 2), $sformatf("strobe %0d is not the high phase", i));
      check(strobe_code[i] === code_in_cycle(9 + 4 * i, tgt),
            $sformatf("trial %0d was %b, expected %b", i, strobe_code[i], code_in_cycle(9 + 4 * i, tgt)));
    end
    gclk_after = 0;
    foreach (gclk_rise[i]) if (gclk_rise[i] > t_done + 1.0) gclk_after++;
    check(gclk_after == 0, $sformatf("state clock ran %0d edges after done", gclk_after));
    // from the record's start: edges 1..34, or k0 + 1..34 once cleared after edge k0
    check(gclk_rise.size() >= DONE_EDGE - ((k0 > 1) ? k0 : 0),
          $sformatf("state clock ran only %0d edges", gclk_rise.size()));
  endtask

  // A supply dip during a search (review RV-7): ok low for `width` from the low phase of cycle
  // `cyc` (cycle 1 starts at the first edge after ok rose). Unless the dip falls after the 5th
  // decision's edge (cycle 26 on), where no decision is left and ok is ignored,
  // the search restarts from its wait: it runs as if ok had risen when the dip ended, or at the
  // edge after its start for a dip shorter than a clock period, and ends on the same code.
  task automatic brownout(input int tgt, input int cyc, input realtime width);
    realtime t_ok, t_dip, t_back;
    target = tgt;
    ovr_en = 1'b0;
    ok = 1'b0;
    reset_pulse(2);
    clear_records();
    @(negedge ph); #300 ok = 1'b1;
    t_ok = $realtime;
    t_dip = next_rise(t_ok) + (cyc - 1) * T + 0.6 * T;
    #(t_dip - $realtime) ok = 1'b0;
    #(width) ok = 1'b1;
    t_back = $realtime;
    if (cyc >= LAST_EDGE) begin
      follow(tgt, t_ok, cyc + 1);
    end else begin
      // the restart's edge is the second after the dip's start, or after ok is back
      follow(tgt, (next_rise(t_back) - next_rise(t_dip) < T / 2) ? t_dip : t_back, 2);
    end
  endtask

  // abandoned search: after the override, done 0, code 16, nothing runs, until en cycles
  task automatic check_abandoned(input string why);
    int n_strobe, n_gclk;
    #1 check_out(5'd16, 1'b0, 1'b0, 1'b0, {why, ": released"});
    n_strobe = strobe_rise.size();
    n_gclk = gclk_rise.size();
    repeat (40) begin
      @(posedge ph); #(T / 4) check_out(5'd16, 1'b0, 1'b0, 1'b0, {why, ": after release, high"});
      @(negedge ph); #(T / 4) check_out(5'd16, 1'b0, 1'b0, 1'b0, {why, ": after release, low"});
    end
    check(strobe_rise.size() == n_strobe, {why, ": strobe after the override"});
    check(gclk_rise.size() == n_gclk, {why, ": state clock runs after the override"});
  endtask

  task automatic override_on(input logic [4:0] v, input logic exp_done, input string why);
    trim_ovr = v;
    ovr_en = 1'b1;
    #1 check(code === v && done === exp_done && cal_en === 1'b0,
             $sformatf("%s: override on gives code %b done %b cal_en %b", why, code, done, cal_en));
  endtask

  initial begin
    int n_strobe, n_gclk;
    realtime t_ovr;

    // ---- every target, with ok at several delays and in either phase ----
    for (int t = 0; t < 32; t++) search(t, 1 + t % 3, t % 2, 1'b0);

    // ---- en pulsed after done: a new search, ok low meanwhile or staying high ----
    search(9, 1, 0, 1'b0);
    search(27, 0, 0, 1'b1);
    search(3, 0, 0, 1'b1);

    // ---- override in the middle of a search ----
    target = 20;
    ok = 1'b0;
    reset_pulse(2);
    clear_records();
    @(negedge ph); #300 ok = 1'b1;
    repeat (14) @(posedge ph);
    #500;
    override_on(5'b00101, 1'b1, "mid-search");
    #100 trim_ovr = 5'b11010;
    #1 check(code === 5'b11010, "code does not follow trim_ovr during the override");
    n_strobe = strobe_rise.size();
    repeat (3) @(posedge ph);
    #(T / 4) check(done === 1'b1 && cal_en === 1'b0 && code === 5'b11010, "override not held");
    check(strobe_rise.size() == n_strobe, "strobe during the override");
    @(negedge ph); #300 ovr_en = 1'b0;
    check_abandoned("mid-search");
    search(7, 1, 0, 1'b0);             // after en cycles the search runs again

    // ---- override during the settling after the 5th decision: the search is abandoned ----
    target = 13;
    ok = 1'b0;
    reset_pulse(2);
    clear_records();
    @(negedge ph); #300 ok = 1'b1;
    repeat (LAST_EDGE + 2) @(posedge ph);
    #500 check_out(5'd13, 1'b0, 1'b1, 1'b0, "settling before the override, comparator on");
    repeat (CAL_EDGE - LAST_EDGE - 1) @(posedge ph);
    #500 check_out(5'd13, 1'b0, 1'b0, 1'b0, "settling before the override");
    override_on(5'b01001, 1'b1, "settling");
    repeat (DONE_EDGE - CAL_EDGE) @(posedge ph);
    #(T / 4) check(done === 1'b1 && cal_en === 1'b0 && code === 5'b01001, "override during settling not held");
    @(negedge ph); #300 ovr_en = 1'b0;
    check_abandoned("settling");
    check(strobe_rise.size() == 5, $sformatf("%0d strobes before the override in settling", strobe_rise.size()));

    // ---- override while waiting for ok ----
    target = 12;
    ok = 1'b0;
    reset_pulse(1);
    clear_records();
    @(negedge ph); #300 override_on(5'b01110, 1'b1, "before ok");
    repeat (2) @(negedge ph);
    ok = 1'b1;
    repeat (30) @(negedge ph);
    check(done === 1'b1 && code === 5'b01110 && cal_en === 1'b0, "override before ok not held");
    check(strobe_rise.size() == 0, "strobe with the override on before ok");
    #300 ovr_en = 1'b0;
    check_abandoned("before ok");

    // ---- override from en rising (no search at all) ----
    target = 5;
    ok = 1'b0;
    trim_ovr = 5'b10011;
    ovr_en = 1'b1;
    @(negedge ph); #200 en = 1'b0;
    #1 check_out(5'd16, 1'b0, 1'b0, 1'b0, "en low with the override on");
    repeat (2) @(negedge ph);
    #300 en = 1'b1;
    #1 check(code === 5'b10011 && done === 1'b1 && cal_en === 1'b0, "override at en rising");
    clear_records();
    repeat (3) @(negedge ph);
    ok = 1'b1;
    repeat (30) @(negedge ph);
    check(strobe_rise.size() == 0, "strobe with the override on from en rising");
    #300 ovr_en = 1'b0;
    check_abandoned("from en rising");

    // ---- override pulses after a completed search: clock running, then stopped ----
    search(11, 2, 1, 1'b0);
    n_gclk = gclk_rise.size();
    n_strobe = strobe_rise.size();
    @(negedge ph); #300 override_on(5'b00000, 1'b1, "after done");
    repeat (3) @(posedge ph);
    @(negedge ph); #300 ovr_en = 1'b0;
    #1 check_out(5'd11, 1'b1, 1'b0, 1'b0, "after the override pulse (clock running)");
    @(negedge ph); clk_run = 1'b0;     // the clock may stop once done = 1
    #400 override_on(5'b11111, 1'b1, "after done, clock stopped");
    #3000 ovr_en = 1'b0;
    #1 check_out(5'd11, 1'b1, 1'b0, 1'b0, "after the override pulse (clock stopped)");
    #5000;
    @(negedge ph); clk_run = 1'b1;
    repeat (10) @(negedge ph);
    #(T / 4) check_out(5'd11, 1'b1, 1'b0, 1'b0, "clock back after done");
    check(gclk_rise.size() == n_gclk, "state clock ran after done (override pulses)");
    check(strobe_rise.size() == n_strobe, "strobe after done (override pulses)");

    // ---- en pulsed after that: search again ----
    search(22, 1, 1, 1'b0);

    // ---- supply dips (ok low) during a search: short ones between two edges in the wait, in
    // a bit, between the 4th and the 5th strobe's decision edge, between the 5th strobe and its
    // decision edge; a long one over a strobe; one just after the 5th decision (ignored) ----
    brownout(6, 3, 400);
    brownout(6, 13, 400);
    brownout(6, 21, 400);
    brownout(6, 25, 400);
    brownout(25, 16, 3000);
    brownout(17, 12, 9000);
    brownout(6, 26, 400);

    // ---- ok as the monitor gives it: low once cal_en has fallen (the monitor is off); the
    // search ends as it would with ok held ----
    ok_follows_cal_en = 1'b1;
    search(14, 1, 0, 1'b0);
    search(1, 2, 1, 1'b0);
    ok_follows_cal_en = 1'b0;

    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "gannet_sar bench: %0d failures", failures);
    $finish;
  end

  // a stuck bench must not hang
  initial begin
    #100ms;
    $display("failures = %0d (time-out)", failures + 1);
    $fatal(1, "gannet_sar bench: time-out");
  end

endmodule
