// icefall_sense_rx_tb receiver bench

`timescale 1ps / 1ps
// No comment line may start with the second simulator's name, since that tool reads it as a
// pragma.

module icefall_sense_rx_tb;

  localparam int T             = 10000;   // clock period, ps
  localparam int PH_MIN        = 500;     // inputs change from PH_MIN ...
  localparam int PH_MAX        = 9000;    // ... to PH_MAX ps after a rising edge
  localparam int LOOK          = 9200;    // directed checks read the outputs here
  localparam int STROBE        = 9500;    // the model is compared here, every clock
  localparam int MAX_SHOWN     = 25;      // failure lines, +max_shown=N to change
  localparam int RANDOM_CYCLES = 10000;
  localparam int CYCLE_LIMIT   = 100000;  // 33,727 clocks are run

  logic       clk = 1'b0, rst_n = 1'b1, sense = 1'b0, clr_rise = 1'b0, clr_fall = 1'b0;
  logic [3:0] filt = 4'd0;
  logic [1:0] mask = 2'b00;
  wire        level, rise, fall, irq;

  icefall_sense_rx dut (
      .clk(clk), .rst_n(rst_n), .sense_i(sense), .filt_len_i(filt),
      .clr_rise_i(clr_rise), .clr_fall_i(clr_fall), .irq_mask_i(mask),
      .level_o(level), .rise_o(rise), .fall_o(fall), .irq_o(irq));

  always #(T / 2) clk = ~clk;   // rising edges at 5 ns, 15 ns, ...

  // fixed-seed generator
  // One xorshift32 stream, drawn only by the driver and in a fixed order.
  int unsigned rs = 32'h1CEFA115;
  function automatic int unsigned rnd(int unsigned n);   // 0 .. n-1
    rs ^= rs << 13;
    rs ^= rs >> 17;
    rs ^= rs << 5;
    return rs % n;
  endfunction

  // checks
  int    nfail = 0, nchk = 0;
  string ctx = "reset at start";   // printed with each failure

  int shown = MAX_SHOWN;
  initial if (!$value$plusargs("max_shown=%d", shown)) shown = MAX_SHOWN;

  function automatic void check(string what, logic exp, logic got);
    nchk++;
    if (got !== exp) begin
      nfail++;
      if (nfail <= shown)
        $display("FAIL %0t ps  %s  %s  expected %b  got %b", $time, ctx, what, exp, got);
    end
  endfunction

  // reference model
  // It is written from the receiver's description, not from its code, and compared with the
  // outputs 500 ps before every rising edge, after every input change of that clock.
  logic m_s1, m_s2;          // sense_i one edge ago, two edges ago (the synchronised level)
  logic m_lvl, m_rise, m_fall;
  int   m_run;               // consecutive edges on which m_s2 differed from m_lvl

  int   n_up = 0, n_down = 0;   // level edges, for the random part's summary

  always @(posedge clk or negedge rst_n) begin : model
    logic up, down;
    if (!rst_n) begin
      m_s1 = 1'b0; m_s2 = 1'b0; m_lvl = 1'b0; m_run = 0; m_rise = 1'b0; m_fall = 1'b0;
    end else begin
      up = 1'b0;
      down = 1'b0;
      if (m_s2 != m_lvl) begin
        m_run = m_run + 1;                 // this edge counted too
        if (m_run > int'(filt)) begin      // more than filt_len_i edges, level follows
          m_lvl = m_s2;
          m_run = 0;
          up    = m_s2;
          down  = !m_s2;
        end
      end else begin
        m_run = 0;
      end
      n_up   += int'(up);
      n_down += int'(down);
      m_rise = up   || (m_rise && !clr_rise);
      m_fall = down || (m_fall && !clr_fall);
      m_s2 = m_s1;
      m_s1 = sense;
    end
  end

  function automatic void compare_model();
    check("level_o", m_lvl, level);
    check("rise_o", m_rise, rise);
    check("fall_o", m_fall, fall);
    check("irq_o", (m_rise && !mask[0]) || (m_fall && !mask[1]), irq);
  endfunction

  always @(posedge clk) begin
    #(STROBE);
    compare_model();
  end

  int cycles = 0;
  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) $fatal(1, "bench stopped: more than %0d clocks", CYCLE_LIMIT);
  end

  // driver
  // One thread, which knows its phase within the clock. Every input changes between PH_MIN and
  // PH_MAX after a rising edge, never on an edge.
  int ph_now = 0;   // ps since the last rising edge

  task automatic edges(int n);   // to the n-th rising edge
    repeat (n) @(posedge clk);
    ph_now = 0;
  endtask

  task automatic at(int p);      // to phase p of this clock
    if (p < ph_now || p > LOOK) $fatal(1, "bench: phase %0d asked at phase %0d", p, ph_now);
    if (p > ph_now) #(p - ph_now);
    ph_now = p;
  endtask

  function automatic int rph_to(int hi);   // a random phase after the current one, up to hi
    int lo;
    lo = (ph_now < PH_MIN) ? PH_MIN : ph_now + 1;
    if (hi > PH_MAX || lo > hi) $fatal(1, "bench: no phase from %0d to %0d", lo, hi);
    return lo + int'(rnd(hi - lo + 1));
  endfunction

  function automatic int rph();
    return rph_to(PH_MAX);
  endfunction

  task automatic look();         // late in this clock, after every change
    at(LOOK);
  endtask

  // clear pulse, next edge
  task automatic clear_pulse(logic r, logic f);
    at(rph());
    clr_rise = r;
    clr_fall = f;
    edges(1);
    at(rph_to(4000));
    clr_rise = 1'b0;
    clr_fall = 1'b0;
  endtask

  // settle and clear
  task automatic settle(logic base, int f);
    edges(1);
    at(rph_to(4000));
    filt = 4'(f);
    at(rph());
    sense = base;
    edges(f + 5);
    clear_pulse(1'b1, 1'b1);
    edges(1);
    at(1000);
    check("settled level_o", base, level);
    check("settled rise_o", 1'b0, rise);
    check("settled fall_o", 1'b0, fall);
    edges(1);
  endtask

  // asynchronous reset
  // It is checked 200 ps after it asserts, with no edge between; hold 0 releases it in the
  // same clock.
  task automatic reset_async(int hold);
    at(rph_to(PH_MAX - 1000));
    rst_n = 1'b0;
    at(ph_now + 200);
    check("level_o in reset", 1'b0, level);
    check("rise_o in reset", 1'b0, rise);
    check("fall_o in reset", 1'b0, fall);
    check("irq_o in reset", 1'b0, irq);
    edges(hold);
    at(rph_to(PH_MAX - 1000));                    // room for a change of sense_i after it
    rst_n = 1'b1;
  endtask

  // glitch sweep
  // Every glitch of 0 to 16 clocks against every filter length, pulses up from 0 and gaps
  // down from 1. A glitch of g clocks is one that g rising edges sample.
  task automatic t_glitch();
    logic b;
    for (int f = 0; f < 16; f++)
      for (int bi = 0; bi < 2; bi++)
        for (int g = 0; g <= 16; g++) begin
          b = bi[0];
          ctx = $sformatf("glitch: filt %0d, %s of %0d clocks", f, b ? "gap" : "pulse", g);
          settle(b, f);
          if (g == 0) begin        // up and back between two edges, no edge samples it
            at(rph_to(4500));
            sense = !b;
            at(rph());
            sense = b;
          end else begin           // sampled by exactly g rising edges
            at(rph());
            sense = !b;
            edges(g);
            at(rph());
            sense = b;
          end
          edges(f + 5);
          look();
          check("level_o after the glitch", b, level);
          check("rise_o: glitch passed", g > f, rise);
          check("fall_o: glitch passed", g > f, fall);
        end
  endtask

  // latency
  // A step between edges 0 and 1 reaches sync_q[1] at edge 2, so level_o follows it at edge
  // 2 + filt_len_i + 1, and not one edge earlier.
  task automatic t_latency();
    logic v;
    for (int f = 0; f < 16; f++)
      for (int vi = 0; vi < 2; vi++) begin
        v = vi[0];
        ctx = $sformatf("latency: filt %0d, step to %0b", f, v);
        settle(!v, f);
        at(rph());
        sense = v;              // between edge 0 and edge 1
        for (int k = 1; k <= f + 5; k++) begin
          edges(1);
          look();
          check($sformatf("level_o after edge %0d", k), (k >= f + 3) ? v : !v, level);
          check($sformatf("rise_o after edge %0d", k), v && (k >= f + 3), rise);
          check($sformatf("fall_o after edge %0d", k), !v && (k >= f + 3), fall);
        end
      end
  endtask

  // events across their clears
  task automatic pass_pulse(int f);   // a pulse that passes, setting rise_o and fall_o
    at(rph());
    sense = !sense;
    edges(f + 2);
    at(rph());
    sense = !sense;
    edges(f + 5);
  endtask

  // edge against clear
  // The edge that sets the event of v (rise_o for 1) comes at edge E = f + 3 after the step,
  // and its clear is sampled at edge E + off. preset sets the event beforehand.
  task automatic edge_vs_clear(logic v, logic preset, int off, int f);
    ctx = $sformatf("%s edge with its clear %s, event %s before", v ? "rise" : "fall",
                    off < 0 ? "one clock before" : off == 0 ? "in the same clock" : "one clock after",
                    preset ? "set" : "clear");
    settle(!v, f);
    if (preset) begin
      pass_pulse(f);
      if (v) clear_pulse(1'b0, 1'b1); else clear_pulse(1'b1, 1'b0);
      edges(1);
      look();
      check("preset event", 1'b1, v ? rise : fall);
      edges(1);
    end
    at(rph());
    sense = v;                                   // edge 1 samples it, the event at edge f + 3
    edges(f + 3 + off - 1);
    at(rph());
    if (v) clr_rise = 1'b1; else clr_fall = 1'b1;
    edges(1);                                    // edge f + 3 + off samples the clear
    at(rph_to(4000));
    clr_rise = 1'b0;
    clr_fall = 1'b0;
    if (off < 0) edges(-off);                    // to edge f + 3, the event's own
    look();
    check(v ? "rise_o" : "fall_o", off <= 0, v ? rise : fall);
    check(v ? "fall_o" : "rise_o", 1'b0, v ? fall : rise);
    check("level_o", v, level);
    edges(1);
  endtask

  task automatic t_clears();
    int f;
    f = 2;
    ctx = "clear while set";
    settle(1'b0, f);
    at(rph());
    sense = 1'b1;
    edges(f + 4);
    look();
    check("rise_o before the clear", 1'b1, rise);
    edges(1);
    clear_pulse(1'b1, 1'b0);
    look();
    check("rise_o after the clear", 1'b0, rise);
    check("fall_o after the clear", 1'b0, fall);
    check("level_o after the clear", 1'b1, level);
    edges(1);

    ctx = "clears with no event";
    clear_pulse(1'b1, 1'b0);
    look();
    check("rise_o", 1'b0, rise);
    check("fall_o", 1'b0, fall);
    edges(1);
    clear_pulse(1'b0, 1'b1);
    look();
    check("rise_o", 1'b0, rise);
    check("fall_o", 1'b0, fall);
    check("level_o", 1'b1, level);
    edges(1);

    ctx = "clear of one event leaving the other";
    for (int i = 0; i < 3; i++) begin
      settle(i[0], f);
      pass_pulse(f);
      look();
      check("both set, rise_o", 1'b1, rise);
      check("both set, fall_o", 1'b1, fall);
      edges(1);
      clear_pulse(i == 0 || i == 2, i == 1 || i == 2);
      look();
      check("rise_o", i == 1, rise);
      check("fall_o", i == 0, fall);
      edges(3);
      look();
      check("rise_o, later", i == 1, rise);
      check("fall_o, later", i == 0, fall);
      edges(1);
    end

    for (int f2 = 0; f2 < 16; f2 += 5)
      for (int vi = 0; vi < 2; vi++)
        for (int pi = 0; pi < 2; pi++)
          for (int off = -1; off <= 1; off++) edge_vs_clear(vi[0], pi[0], off, f2);

    // edge against the other clear
    // An edge of one event in the clock of the other's clear leaves that clear in effect.
    ctx = "rise edge in the clock of clr_fall, both set before";
    f = 1;
    settle(1'b0, f);
    pass_pulse(f);
    clear_pulse(1'b1, 1'b0);      // rise_o 0, fall_o 1
    edges(1);
    at(rph());
    sense = 1'b1;
    edges(f + 2);
    at(rph());
    clr_fall = 1'b1;              // sampled with the rising edge of level_o, edge f + 3
    edges(1);
    at(rph_to(4000));
    clr_fall = 1'b0;
    look();
    check("rise_o", 1'b1, rise);
    check("fall_o", 1'b0, fall);
    edges(1);
  endtask

  // every mask, every state
  task automatic t_mask();
    logic r, fl, e;
    for (int ev = 0; ev < 4; ev++) begin
      r  = ev[0];
      fl = ev[1];
      ctx = $sformatf("mask: rise_o %0b, fall_o %0b", r, fl);
      settle(1'b0, 0);
      if (r && fl) pass_pulse(0);
      else if (r) begin
        at(rph()); sense = 1'b1; edges(4);
      end else if (fl) begin
        at(rph()); sense = 1'b1; edges(4);
        clear_pulse(1'b1, 1'b0);
        edges(1);
        at(rph()); sense = 1'b0; edges(4);
      end
      for (int k = 0; k < 9; k++) begin          // 0 1 2 3 0 2 1 3 0, every mask both ways
        int m;
        m = (k < 4) ? k : (k == 4 || k == 8) ? 0 : (k == 5) ? 2 : (k == 6) ? 1 : 3;
        at(rph_to(PH_MAX - 300));
        mask = 2'(m);
        at(ph_now + 200);
        e = (r && !mask[0]) || (fl && !mask[1]);
        check($sformatf("irq_o, mask %02b, 200 ps after it", mask), e, irq);
        check("rise_o", r, rise);
        check("fall_o", fl, fall);
        edges(1);
      end
      at(rph());
      mask = 2'b00;
      edges(1);
    end
  endtask

  // reset in mid-glitch and mid-count
  task automatic t_reset();
    int f;

    ctx = "reset in mid-glitch";
    f = 6;
    settle(1'b0, f);
    at(rph());
    sense = 1'b1;
    edges(4);                                    // the count at 2 of 7
    at(rph_to(PH_MAX - 1000));
    rst_n = 1'b0;
    at(ph_now + 200);
    check("level_o in reset", 1'b0, level);
    check("irq_o in reset", 1'b0, irq);
    edges(1);
    at(rph());
    sense = 1'b0;                                // the glitch ends inside reset
    edges(1);
    at(rph());
    rst_n = 1'b1;
    edges(f + 6);
    look();
    check("level_o after reset", 1'b0, level);
    check("rise_o after reset", 1'b0, rise);
    check("fall_o after reset", 1'b0, fall);
    edges(1);

    // reset in a falling count
    // It is released with the flag high, and every flop resets to 0, so the high flag is
    // reported as a rising edge after the full latency.
    ctx = "reset in mid-count, released with the flag high";
    f = 10;
    settle(1'b0, f);
    at(rph());
    sense = 1'b1;
    edges(f + 4);
    pass_pulse(f);                               // gap, fall_o and rise_o set, level_o 1
    look();
    check("irq_o before reset", 1'b1, irq);
    edges(1);
    at(rph());
    sense = 1'b0;
    edges(7);                                    // the count at 5 of 11
    reset_async(3);                              // sense stays 0 through reset
    at(rph());
    sense = 1'b1;                                // still before edge 1 after release
    for (int k = 1; k <= f + 4; k++) begin
      edges(1);
      look();
      check($sformatf("level_o after edge %0d after reset", k), k >= f + 3, level);
      check($sformatf("rise_o after edge %0d after reset", k), k >= f + 3, rise);
      check("fall_o after reset", 1'b0, fall);
    end
    edges(1);

    ctx = "reset with the flag high at release";
    f = 3;
    settle(1'b1, f);
    reset_async(2);
    for (int k = 1; k <= f + 4; k++) begin
      edges(1);
      look();
      check($sformatf("level_o after edge %0d after reset", k), k >= f + 3, level);
      check($sformatf("rise_o after edge %0d after reset", k), k >= f + 3, rise);
    end
    edges(1);

    // reset with a 1 in the synchroniser
    for (int n = 1; n <= 2; n++) begin
      ctx = $sformatf("reset with a 1 in sync_q after %0d edges", n);
      settle(1'b0, 0);
      at(rph());
      sense = 1'b1;
      edges(n);
      at(rph_to(PH_MAX - 1000));
      rst_n = 1'b0;
      at(ph_now + 200);
      sense = 1'b0;
      edges(1);
      at(rph());
      rst_n = 1'b1;
      for (int k = 1; k <= 5; k++) begin
        edges(1);
        look();
        check("level_o after reset", 1'b0, level);
        check("rise_o after reset", 1'b0, rise);
      end
      edges(1);
    end

    // short reset in mid-count
    // A reset pulse within one clock restarts the count.
    ctx = "reset pulse within one clock in mid-count";
    f = 5;
    settle(1'b0, f);
    at(rph());
    sense = 1'b1;
    edges(5);                                    // the count at 3 of 6
    reset_async(0);
    for (int k = 1; k <= f + 4; k++) begin
      edges(1);
      look();
      check($sformatf("level_o after edge %0d after reset", k), k >= f + 3, level);
    end
    edges(1);
  endtask

  // filt_len_i changed in mid-count
  task automatic filt_change(int f0, int n, int f1);
    // The step comes between edges 0 and 1, so the count is n after edge 2 + n, and the new
    // setting comes in the clock after it. level_o follows at the first edge whose count is at
    // least the setting.
    int edge_flip;
    ctx = $sformatf("filt %0d changed to %0d with the count at %0d", f0, f1, n);
    settle(1'b0, f0);
    at(rph());
    sense = 1'b1;
    edges(2 + n);
    at(rph());
    filt = 4'(f1);
    edge_flip = (n >= f1) ? 3 + n : 3 + f1;
    for (int k = 3 + n; k <= 3 + (f0 > f1 ? f0 : f1) + 2; k++) begin
      edges(1);
      look();
      check($sformatf("level_o after edge %0d", k), k >= edge_flip, level);
    end
    edges(1);
  endtask

  task automatic t_filt_change();
    filt_change(12, 5, 3);    // shorter than the count, at the next edge
    filt_change(12, 5, 5);    // equal to the count, at the next edge
    filt_change(12, 5, 6);    // one more, one edge later
    filt_change(12, 5, 0);
    filt_change(4, 2, 15);    // longer, the count goes on to 15
    filt_change(15, 14, 1);
    filt_change(8, 0, 0);
  endtask

  // random cycles
  // Random sense_i, clears, masks, filter lengths and rare resets, against the model, each
  // signal driven by its own branch at its own phase in each clock.
  task automatic t_random(int n);
    int   p_toggle, hold, up0, down0, resets;
    logic s_do, g_do, r_new, f_new, m_do, fl_do, rs_do, rs_up;
    int   s_ph, g_ph1, g_ph2, c_ph, m_ph, fl_ph, rs_ph;
    logic [1:0] m_new;
    logic [3:0] fl_new;
    ctx = "random";
    hold = 0;
    resets = 0;
    up0 = n_up;
    down0 = n_down;
    p_toggle = 4;
    for (int c = 0; c < n; c++) begin
      if (c % 256 == 0) begin                   // new regime, busy or quiet flag, short or long filter
        p_toggle = (rnd(3) == 0) ? 2 : (rnd(2) == 0) ? 5 : 16;
        fl_do = 1'b1;
        fl_new = (rnd(4) != 0) ? 4'(rnd(4)) : 4'(rnd(16));
      end else begin
        fl_do = (rnd(48) == 0);
        fl_new = (rnd(2) == 0) ? 4'(rnd(4)) : 4'(rnd(16));
      end
      s_do  = (rnd(p_toggle) == 0);
      g_do  = !s_do && (rnd(16) == 0);          // a glitch between two edges
      r_new = (rnd(6) == 0);
      f_new = (rnd(6) == 0);
      m_do  = (rnd(16) == 0);
      m_new = 2'(rnd(4));
      s_ph  = PH_MIN + int'(rnd(PH_MAX - PH_MIN + 1));
      g_ph1 = PH_MIN + int'(rnd(4000));
      g_ph2 = g_ph1 + 1 + int'(rnd(PH_MAX - g_ph1));
      c_ph  = PH_MIN + int'(rnd(PH_MAX - PH_MIN + 1));
      m_ph  = PH_MIN + int'(rnd(PH_MAX - PH_MIN + 1));
      fl_ph = PH_MIN + int'(rnd(PH_MAX - PH_MIN + 1));
      rs_ph = PH_MIN + int'(rnd(PH_MAX - PH_MIN + 1));
      rs_do = 1'b0;
      rs_up = 1'b0;
      if (rst_n && rnd(500) == 0) begin
        rs_do = 1'b1;
        resets++;
        hold = int'(rnd(4));                    // 0 releases it in the same clock
      end else if (!rst_n) begin
        if (hold == 0) rs_up = 1'b1;
        else hold--;
      end
      fork
        begin
          if (s_do) begin #(s_ph); sense = !sense; end
          else if (g_do) begin #(g_ph1); sense = !sense; #(g_ph2 - g_ph1); sense = !sense; end
        end
        begin #(c_ph); clr_rise = r_new; clr_fall = f_new; end
        begin if (m_do) begin #(m_ph); mask = m_new; end end
        begin if (fl_do) begin #(fl_ph); filt = fl_new; end end
        begin
          if (rs_do) begin
            #(rs_ph); rst_n = 1'b0;
            if (hold == 0) begin #((PH_MAX - rs_ph) / 2 + 1); rst_n = 1'b1; end
          end else if (rs_up) begin
            #(rs_ph); rst_n = 1'b1;
          end
        end
      join
      edges(1);
    end
    at(rph());
    clr_rise = 1'b0;
    clr_fall = 1'b0;
    rst_n = 1'b1;
    edges(1);
    $display("random part: %0d clocks, %0d rising and %0d falling edges of level_o in the model, %0d resets",
             n, n_up - up0, n_down - down0, resets);
  endtask

  // run every part
  initial begin
    at(1000);
    rst_n = 1'b0;                                // asserted before the first edge
    at(2000);
    check("level_o in reset at start", 1'b0, level);
    check("irq_o in reset at start", 1'b0, irq);
    edges(2);
    at(rph());
    rst_n = 1'b1;
    edges(2);
    t_glitch();
    t_latency();
    t_clears();
    t_mask();
    t_reset();
    t_filt_change();
    t_random(RANDOM_CYCLES);
    edges(2);
    at(1000);
    $display("clocks run: %0d", cycles);
    $display("failures = %0d", nfail);
    $display("checks = %0d", nchk);
    $finish;
  end

endmodule
