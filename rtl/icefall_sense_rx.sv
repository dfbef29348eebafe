// icefall_sense_rx: the receiver of the comparator's flag in the VDDL (1.2 V) domain, on the
// link controller's clock.
//
//   sense_i ──► two-flop synchroniser ──► deglitch filter ──► level_o
//                                          (filt_len_i)        │
//                                           rising edge ──► rise_o (sticky) ─┐
//                                           falling edge ─► fall_o (sticky) ─┴─► irq_o (masked)
//
// sense_i is the comparator's OUT through its standard-cell input; it is asynchronous to clk,
// so it passes two flops before any logic reads it (sync_q[0] may go metastable, sync_q[1] is
// the first flop that the logic uses).
//
// Deglitch: level_o takes the synchronised level once that level has differed from level_o on
// more than filt_len_i consecutive clock edges. A pulse (or a gap) of g clocks at the
// synchroniser's output therefore passes when g > filt_len_i and is dropped when g <= filt_len_i;
// filt_len_i = 0 passes the synchronised level, one clock later. A change of filt_len_i takes
// effect at once (the count compares with >=, so a shorter setting never skips past it).
//
// Events: rise_o is set by each rising edge of level_o and fall_o by each falling edge; each
// stays set until a write-one-to-clear pulse (clr_rise_i, clr_fall_i, one clock high). An edge
// in the same clock as its clear wins, so no event is lost.
// Interrupt: irq_o is a level, high while an event is set whose mask bit is 0
// (irq_mask_i[0] masks rise_o, irq_mask_i[1] masks fall_o).
// Reset (rst_n low, asynchronous assertion, released synchronously by the controller): every
// flop to 0, so a flag that is high when reset ends is reported as a rising edge.
module icefall_sense_rx (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sense_i,       // comparator OUT, asynchronous
    input  logic [3:0] filt_len_i,    // deglitch length, 0..15 clocks
    input  logic       clr_rise_i,    // write-one-to-clear pulse for rise_o
    input  logic       clr_fall_i,    // write-one-to-clear pulse for fall_o
    input  logic [1:0] irq_mask_i,    // 1 masks: [0] rise, [1] fall
    output logic       level_o,       // deglitched level of the flag
    output logic       rise_o,        // sticky: a rising edge of level_o was seen
    output logic       fall_o,        // sticky: a falling edge of level_o was seen
    output logic       irq_o          // level interrupt
);

  // two-flop synchroniser
  logic [1:0] sync_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], sense_i};

  logic sync_lvl;
  assign sync_lvl = sync_q[1];

  // deglitch filter: cnt_q counts the clocks on which sync_lvl has differed from level_o
  logic [3:0] cnt_q;
  logic       lvl_q;
  logic       flip;
  assign flip = (sync_lvl != lvl_q) && (cnt_q >= filt_len_i);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cnt_q <= 4'd0;
      lvl_q <= 1'b0;
    end else if (sync_lvl == lvl_q || flip) begin
      cnt_q <= 4'd0;
      lvl_q <= sync_lvl;
    end else begin
      cnt_q <= cnt_q + 4'd1;          // never wraps: flip comes at filt_len_i <= 15
    end

  // sticky events, write-one-to-clear; an edge beats a clear in the same clock
  logic rise_q, fall_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rise_q <= 1'b0;
      fall_q <= 1'b0;
    end else begin
      rise_q <= (flip &&  sync_lvl) || (rise_q && !clr_rise_i);
      fall_q <= (flip && !sync_lvl) || (fall_q && !clr_fall_i);
    end

  assign level_o = lvl_q;
  assign rise_o  = rise_q;
  assign fall_o  = fall_q;
  assign irq_o   = (rise_q && !irq_mask_i[0]) || (fall_q && !irq_mask_i[1]);

endmodule
