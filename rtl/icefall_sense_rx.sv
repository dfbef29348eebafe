// icefall_sense_rx flag receiver

module icefall_sense_rx (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sense_i,       // asynchronous to clk
    input  logic [3:0] filt_len_i,    // clocks
    input  logic       clr_rise_i,
    input  logic       clr_fall_i,
    input  logic [1:0] irq_mask_i,    // [0] rise, [1] fall
    output logic       level_o,
    output logic       rise_o,
    output logic       fall_o,
    output logic       irq_o
);

  // two-flop synchroniser
  // The logic reads only sync_q[1], since sync_q[0] samples sense_i and may go metastable.
  logic [1:0] sync_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], sense_i};

  logic sync_lvl;
  assign sync_lvl = sync_q[1];

  // deglitch filter
  // cnt_q counts the clocks on which sync_lvl has differed from level_o. It compares with >=,
  // so a shorter filt_len_i written in mid-count takes effect at once.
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
      cnt_q <= cnt_q + 4'd1;          // never wraps, flip comes at filt_len_i <= 15
    end

  // sticky events, write-one-to-clear
  // An edge in the clock of its clear wins, so that no event is lost.
  logic rise_q, fall_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rise_q <= 1'b0;
      fall_q <= 1'b0;
    end else begin
      rise_q <= (flip &&  sync_lvl) || (rise_q && !clr_rise_i);
      fall_q <= (flip && !sync_lvl) || (fall_q && !clr_fall_i);
    end

  // outputs and interrupt
  assign level_o = lvl_q;
  assign rise_o  = rise_q;
  assign fall_o  = fall_q;
  assign irq_o   = (rise_q && !irq_mask_i[0]) || (fall_q && !irq_mask_i[1]);

endmodule
