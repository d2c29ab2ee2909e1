// Reset bench of gannet_sar (the RTL, or the synthesised netlist with the kit's cell models).
//
// en is held at 0 while every other input is X or toggling:
//   A  clk running at 500 kHz, ok, ovr_en, trim_ovr, cmp X
//   B  every input but en toggling at seeded random times (clk too, with pulses down to 5 ns)
//   C  clk X as well
//   D  clk running again, the rest X
// then E: en released in a low phase with ok = 0, ovr_en = 0, cmp X, clk running.
// A second instance, dut_p, has en high from time zero, as with en tied to the supply, and its
// power-on reset por_n low from 1 ns (the circuit holds it low through the ramp) with ovr_en and
// trim_ovr at 0 and ok, clk and cmp shared with the first: in A..D it must hold its reset values
// with cal_en = 1 (the supply monitor runs, so that ok can release por_n), and in E, where por_n
// is released with the first instance's en, wait for ok as the first does. Without por_n its
// flops would hold x from time zero, as a flop's power-up state shows on silicon.
// The outputs are sampled every 50 ns in A..D (from 5 ns, once the clock has been low: the
// latches of the two clock-gate cells have no reset and take GATE = 0 in the clock's low phase)
// and in E. Each output bit (code[4:0], done, cal_en, strobe) seen X or Z counts once.
// The reset values are checked too: code 16, done 0, cal_en 0, strobe 0 in reset (cal_en 1 for
// dut_p, whose en is high); code 16, done 0, cal_en 1, strobe 0 after the release (waiting for
// ok).
// Prints "unknown_outputs = N" and "wrong_values = N"; exits non-zero when either is > 0.

`timescale 1ns / 1ps

module sar_reset_tb;

  localparam realtime T = 2000.0;

  logic       clk = 1'b0, en = 1'bx, ok = 1'bx, ovr_en = 1'bx, cmp = 1'bx;
  logic [4:0] trim_ovr = 5'bx;
  wire  [4:0] code;
  wire        done, cal_en, strobe;

  gannet_sar dut (
      .clk(clk), .en(en), .por_n(1'b1), .ok(ok), .ovr_en(ovr_en), .trim_ovr(trim_ovr), .cmp(cmp),
      .code(code), .done(done), .cal_en(cal_en), .strobe(strobe)
  );

  // en tied high, the power-on reset low from 1 ns until the release in E
  logic       por_n = 1'bx;
  wire  [4:0] code_p;
  wire        done_p, cal_en_p, strobe_p;

  gannet_sar dut_p (
      .clk(clk), .en(1'b1), .por_n(por_n), .ok(ok), .ovr_en(1'b0), .trim_ovr(5'd0), .cmp(cmp),
      .code(code_p), .done(done_p), .cal_en(cal_en_p), .strobe(strobe_p)
  );

  wire [7:0] outs = {strobe, cal_en, done, code};
  wire [7:0] outs_p = {strobe_p, cal_en_p, done_p, code_p};
  string names[8] = '{"code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "done", "cal_en", "strobe"};

  bit [7:0] unknown_seen = '0;
  bit [7:0] unknown_seen_p = '0;
  int wrong_values = 0;
  bit sampling = 1'b0;
  bit released = 1'b0;
  string phase = "";
  integer seed = 32'd20240611;

  // one instance's outputs against the values they must have: each bit seen x or z is named
  // once and marked in seen; a wrong value is counted (the first 10 named)
  task automatic check_outputs(input string who, input logic [7:0] o, input logic [7:0] want,
                               inout bit [7:0] seen);
    for (int i = 0; i < 8; i++) begin
      if (o[i] === 1'bx || o[i] === 1'bz) begin
        if (!seen[i])
          $display("UNKNOWN t=%0.3f us phase %s: %s%s = %b", $realtime / 1000.0, phase, who, names[i], o[i]);
        seen[i] = 1'b1;
      end
    end
    if (o !== want) begin
      if (wrong_values < 10)
        $display("WRONG t=%0.3f us phase %s: %scode %b done %b cal_en %b strobe %b",
                 $realtime / 1000.0, phase, who, o[4:0], o[5], o[6], o[7]);
      wrong_values++;
    end
  endtask

  // sampler; dut_p has en high throughout, so cal_en = 1 in its power-on reset and after it
  always begin
    #50;
    if (sampling) begin
      check_outputs("", outs, released ? {1'b0, 1'b1, 1'b0, 5'd16} : {1'b0, 1'b0, 1'b0, 5'd16},
                    unknown_seen);
      check_outputs("dut_p ", outs_p, {1'b0, 1'b1, 1'b0, 5'd16}, unknown_seen_p);
    end
  end

  task automatic clock_cycles(input int n);
    repeat (n) begin
      #(T / 2) clk = 1'b1;
      #(T / 2) clk = 1'b0;
    end
  endtask

  function automatic logic rnd_bit();
    return $random(seed) & 1;
  endfunction

  initial begin
    int n_unknown;
    #1 en = 1'b0;                 // a real edge into reset, for the RTL's always_ff
    por_n = 1'b0;                 // dut_p: the power-on reset, low through the ramp
    #4 sampling = 1'b1;

    phase = "A (clk running, inputs X)";
    clock_cycles(10);

    phase = "B (inputs toggling)";
    repeat (400) begin
      #(5 + ($random(seed) & 255));
      case ($random(seed) & 7)
        0, 1: clk = ~clk;
        2: ok = rnd_bit();
        3: ovr_en = rnd_bit();
        4: trim_ovr = $random(seed);
        5: cmp = rnd_bit();
        6: begin ok = 1'bx; ovr_en = 1'bx; end
        7: begin trim_ovr = 5'bx; cmp = 1'bx; end
      endcase
    end

    phase = "C (clk X)";
    clk = 1'bx; ok = 1'bx; ovr_en = 1'bx; trim_ovr = 5'bx; cmp = 1'bx;
    #(5 * T);

    phase = "D (clk running again, inputs X)";
    clk = 1'b0;
    clock_cycles(5);

    phase = "E (released, waiting for ok)";
    ok = 1'b0; ovr_en = 1'b0; trim_ovr = 5'd0; cmp = 1'bx;
    #(T / 4) sampling = 1'b0;    // the release is not sampled in its own instant
    en = 1'b1;
    por_n = 1'b1;
    released = 1'b1;
    #1 sampling = 1'b1;
    clock_cycles(10);
    sampling = 1'b0;

    n_unknown = 0;
    for (int i = 0; i < 8; i++) n_unknown += unknown_seen[i] + unknown_seen_p[i];
    $display("unknown_outputs = %0d", n_unknown);
    $display("wrong_values = %0d", wrong_values);
    if (n_unknown > 0 || wrong_values > 0) $fatal(1, "gannet_sar reset bench failed");
    $finish;
  end

endmodule
