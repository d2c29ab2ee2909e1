// gannet_sar: the 5-bit successive-approximation trim search of gannet-bias.
//
// Architecture, Blocks table (sar row); design review DR-4 (settling) and DR-9 (reset, override).
//
// en is the system's enable and reset: every flop is reset while en = 0 (code 16, done 0, cal_en
// 0, strobe 0), and also while por_n = 0, the power-on reset of the analog cell por: low from the
// supply's ramp until ok has been seen (core running and the supply above the monitor's
// threshold), and again when the supply falls below about 0.7 to 0.85 V or the core stops. So en
// tied to the supply, or rising with it, starts the search from the same reset state as en rising
// after the ramp: a flop has no defined state of its own at power-up. While por_n = 0 with en =
// 1, cal_en is 1, so that the monitor runs and its ok can release por_n. After the reset is
// released the logic waits for ok (asynchronous), synchronised by two flops. Then 4 cycles of
// settling at code 16, then bits 4..0, 4 cycles a bit; the trial of a bit is the bits decided so
// far, the bit itself 1, the lower bits 0 (the first trial is 16, so the wait lengthens the MSB's
// settling). One strobe a bit, in the high
// phase of the bit's 4th cycle; cmp (held by the latch's SR stage) is sampled at the rising edge
// that ends that cycle: cmp = 1 is too much current, the bit is kept (more resistance).
// After the 5th decision the code is held in flops; the outputs settle from the last code step
// for 4 cycles with the comparator still on, then cal_en = 0 for 4 more cycles, and only then
// done = 1 and the state clock is stopped by its own clock gate. cal_en now switches only the
// comparator and the supply monitor, whose tails mirror from their own bias line: nothing on pb
// or the sinks' lines switches with it, and the whole bench reads each output's move over the
// 2 us after cal_en falls (design notes 56). cal_en falls apart from the last code step so that
// its edge moves the outputs by its own kick alone; 4 cycles of wait between cal_en falling and
// done, where 8 were needed while the switched calibration copy kicked pb (design notes 22).
//
// The supply monitor watches the whole search (review RV-7): ok low at any time from the wait to
// the 5th decision restarts the search from its wait, code 16, so that no decision taken with the
// supply below its range is kept. ok clears the synchroniser's first flop at once (ok is its
// asynchronous reset, as in a reset synchroniser), so a dip shorter than a clock period is kept
// until the next edge; the search reads the second flop. The 5th decision is watched one cycle
// longer: at the first edge after it the search still reads what ok was before that decision's
// edge, and restarts if it was low. After that the settling steps ignore ok (no decision is left
// to protect; from the 30th edge cal_en = 0 turns the monitor off and ok is low by design). A
// monitor that sees the dip within the cycle between the strobe and the decision's edge (2 us) is
// therefore enough. A restart costs the cycles run
// so far: done comes 34 cycles after ok is back.
//
// Override: ovr_en = 1 gives code = trim_ovr and done = 1 through a multiplexer (no clock needed)
// and forces cal_en = 0; it never alters the held code. ovr_en = 1 before done rises abandons the
// search at the next clock edge: after the override, done = 0 and code 16 until en is cycled.
//
// Timing at 500 kHz: ok synchroniser 2 cycles + wait 4 + 5 bits x 4 + settling 4 + 4 = 34 cycles
// = 68 us after ok; the 5th decision at the 26th edge, cal_en falls at the 30th.
//
// The release of the reset is not synchronised: until ok_sync rises every flop but the
// synchroniser's first holds its reset value, so a release near a clock edge cannot move the
// state; the first flop of the synchroniser (ok_seen, also when ok rises near an edge) is the only
// one that may go metastable.
// ovr_en is sampled by one flop only (quit), which feeds clock gates and output logic alone; it
// has half a clock period to resolve before either clock gate's latch opens. An override that
// starts and ends between two clock edges abandons nothing. ovr_en also blocks the strobe's gate
// directly: at worst a runt strobe reaches a comparator that cal_en = 0 has already turned off.
// The clock gates' latches have no reset: strobe is 0 in reset once clk has been low once.
// In simulation the reset of the flops below needs a falling edge of rst_n (or X to 0): with en
// tied high from time zero, por_n's low level at power-up gives it.

`timescale 1ns / 1ps

module gannet_sar (
    input  logic       clk,
    input  logic       en,        // enable and active-low asynchronous reset
    input  logic       por_n,     // power-on reset (cell por), active low, asynchronous
    input  logic       ok,        // core running (asynchronous level)
    input  logic       ovr_en,    // trim override
    input  logic [4:0] trim_ovr,
    input  logic       cmp,       // 1: too much current (keep the bit)
    output logic [4:0] code,
    output logic       done,
    output logic       cal_en,    // powers the comparator (preamp, latch) and the supply monitor
    output logic       strobe     // latch strobe
);

  localparam logic [4:0] CODE_MID = 5'b10000;

  logic       gclk;      // state clock, stopped after the search
  logic       ok_seen;   // synchroniser, first flop: cleared at once by ok low, set at an edge
  logic       ok_sync;   // synchroniser, second flop: the ok that the search reads
  logic [1:0] cyc;       // cycle within a step, 0..3
  logic [2:0] step;      // 0: settling wait; 1..5: decide bit 5 - step; 6, 7: outputs settle
                         // (6 with the comparator on, 7 with cal_en = 0)
  logic [4:0] trial;     // trial code during the search, held code after it
  logic       fin;       // search complete and outputs settled
  logic       quit;      // search abandoned by the override

  // ---- clock gates (kit integrated clock-gating cells: latch on the low phase, AND) ----
  logic run, strobe_gate, deciding, settling, watching;
  assign deciding = (step != 3'd0) & ~settling;   // steps 1..5
  assign settling = step[2] & step[1];            // steps 6, 7
  // ok is read from the wait to the first cycle after the 5th decision (its ok_sync is ok before
  // that decision's edge); after it no decision is left to protect
  assign watching = ~settling | (~step[0] & (cyc == 2'd0));
  assign run = en & ~fin & ~quit;

  (* keep *)
  sg13g2_lgcp_1 u_cg_state (.CLK(clk), .GATE(run), .GCLK(gclk));

  // GATE is high through the 3rd cycle of a bit, so the latch passes it in that cycle's low
  // phase and GCLK is the clock's high phase of the 4th cycle.
  assign strobe_gate = ok_sync & deciding & (cyc == 2'd2) & ~quit & ~ovr_en;

  (* keep *)
  sg13g2_lgcp_1 u_cg_strobe (.CLK(clk), .GATE(strobe_gate), .GCLK(strobe));

  // ---- search state ----
  logic [4:0] bit_mask;      // the bit decided in this step
  assign bit_mask = CODE_MID >> (step - 3'd1);

  // ---- the flops' reset: en, and the power-on reset ----
  logic rst_n;
  assign rst_n = en & por_n;

  // ---- supply watch: ok (and the reset) clear the first flop at once; D = 1 sets it at the first
  // edge after ok is back ----
  logic ok_rst_n;
  assign ok_rst_n = rst_n & ok;

  always_ff @(posedge gclk or negedge ok_rst_n) begin
    if (!ok_rst_n) ok_seen <= 1'b0;
    else           ok_seen <= 1'b1;
  end

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      ok_sync <= 1'b0;
      cyc     <= 2'd0;
      step    <= 3'd0;
      trial   <= CODE_MID;
      fin     <= 1'b0;
      quit    <= 1'b0;
    end else begin
      ok_sync <= ok_seen;
      quit    <= quit | ovr_en;
      if (watching & ~ok_sync) begin
        // waiting for ok, or ok fell during the search: (back) to the wait, code 16
        cyc   <= 2'd0;
        step  <= 3'd0;
        trial <= CODE_MID;
      end else begin
        cyc <= cyc + 2'd1;
        if (cyc == 2'd3) begin
          if (step == 3'd7) fin <= 1'b1;
          else step <= step + 3'd1;
          if (deciding) begin
            // keep or clear this bit, try the next one (bit_mask >> 1 is 0 after bit 0)
            trial <= (trial & ~bit_mask) | (cmp ? bit_mask : 5'd0) | (bit_mask >> 1);
          end
        end
      end
    end
  end

  // ---- outputs: the override multiplexer never writes the held code ----
  logic ovr;
  assign ovr    = en & ovr_en;
  assign code   = ovr ? trim_ovr : (quit ? CODE_MID : trial);
  assign done   = ovr | (fin & ~quit);
  assign cal_en = en & ~ovr_en & ~(settling & step[0]) & ~fin & ~quit;

endmodule
