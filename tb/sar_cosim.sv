// gannet_sar_cosim: gannet_sar with the kit cells' Verilog, as ngspice's d_cosim runs it in
// Icarus: the synthesised netlist in the whole-circuit benches, rtl/sar.sv in the logic bench
// around the model. One input vector and one output vector; element k of each is d_cosim's
// port k (the shim maps port 0 to the leftmost bit).
//   in:  clk en ok ovr_en trim_ovr[0] .. trim_ovr[4] cmp por_n
//   out: code[0] .. code[4] done cal_en strobe unknown
// unknown is 1 while any of the eight logic outputs is x or z: the bridge shows x as a level
// (a flop that no event has set reads 0 V), so the deck fails the run on unknown instead
// (design review DR-12). While unknown is 1, each change of the outputs is named on the log.

`timescale 1ns / 1ps

module gannet_sar_cosim (
    input  logic [0:10] in,
    output logic [0:8] out
);

  wire [4:0] code;
  wire       done, cal_en, strobe;

  gannet_sar u_sar (
      .clk(in[0]), .en(in[1]), .por_n(in[10]), .ok(in[2]), .ovr_en(in[3]),
      .trim_ovr({in[8], in[7], in[6], in[5], in[4]}), .cmp(in[9]),
      .code(code), .done(done), .cal_en(cal_en), .strobe(strobe)
  );

  wire [7:0] outs = {strobe, cal_en, done, code};
  wire       unknown = ((^outs) === 1'bx);   // x or z in any bit makes the XOR x

  assign out = {code[0], code[1], code[2], code[3], code[4], done, cal_en, strobe, unknown};

  // named 1 ps after a change, so the x that every output passes through at time 0, before the
  // reset has acted, is not named (nor does it reach the bridge)
  always @(outs) begin
    #0.001;
    if (unknown)
      $display("gannet_sar_cosim: unknown logic output at %0.3f ns: code %b done %b cal_en %b strobe %b",
               $realtime, code, done, cal_en, strobe);
  end

endmodule
