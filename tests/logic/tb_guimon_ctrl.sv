`timescale 1ns/1ps

module tb_guimon_ctrl;

  localparam real TCK        = 62.5;
  localparam real CLK_START  = 0.0;
  localparam int  MAX_CYCLES = 12000;
  localparam real DV         = 1.0e-6;   // V, distance from a code edge

  logic clk = 1'b0, rst_n, range_hi = 1'b1;
  real  vin = 0.0;
  logic [7:1] bubble = '0;
  logic moves_checked = 1'b0;

  `include "guimon_dut.svh"

  // expected fine code of every flash pattern, indexed by {q7, ..., q1}
  int FINE_TABLE [128] = '{
      0, 1, 1, 2, 1, 2, 2, 3, 1, 2, 2, 3, 2, 3, 3, 4,  // q7..q1 = 0000000 .. 0001111
      1, 2, 2, 3, 2, 3, 3, 4, 2, 3, 3, 4, 3, 4, 4, 5,  // q7..q1 = 0010000 .. 0011111
      1, 2, 2, 3, 2, 3, 3, 4, 2, 3, 3, 4, 3, 4, 4, 5,  // q7..q1 = 0100000 .. 0101111
      2, 3, 3, 4, 3, 4, 4, 5, 3, 4, 4, 5, 4, 5, 5, 6,  // q7..q1 = 0110000 .. 0111111
      1, 2, 2, 3, 2, 3, 3, 4, 2, 3, 3, 4, 3, 4, 4, 5,  // q7..q1 = 1000000 .. 1001111
      2, 3, 3, 4, 3, 4, 4, 5, 3, 4, 4, 5, 4, 5, 5, 6,  // q7..q1 = 1010000 .. 1011111
      2, 3, 3, 4, 3, 4, 4, 5, 3, 4, 4, 5, 4, 5, 5, 6,  // q7..q1 = 1100000 .. 1101111
      3, 4, 4, 5, 4, 5, 5, 6, 4, 5, 5, 6, 5, 6, 6, 7   // q7..q1 = 1110000 .. 1111111
  };

  int failures = 0;
  int frames_compared = 0, frames_valid = 0, bubble_frames = 0;
  int patterns_compared = 0, pattern_misses = 0;
  int decoded [128];
  bit seen [2][64];

  initial foreach (decoded[i]) decoded[i] = -1;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL at %0.3f ns (cycle %0d): %s", $realtime, cycles, what);
  endtask

  function automatic int ideal_code(input real v, input real fs);
    real x;
    x = 64.0 * v / fs;
    if (x < 0.0) return 0;
    if (x >= 63.0) return 63;
    return $floor(x);
  endfunction

  function automatic logic [7:1] thermometer(input int ones);
    return 7'((1 << ones) - 1);
  endfunction

  // reference frame
  // rst_n releases the frame two rising edges after it rises, and the range switch one
  // edge later; the frame stays in phase 5 until then
  int   release_edges = 0;
  int   ph_ref = 5;
  logic held, range_held;
  assign held       = (release_edges < 2);
  assign range_held = (release_edges < 3);

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      release_edges <= 0;
      ph_ref        <= 5;
    end else begin
      if (release_edges < 3) release_edges <= release_edges + 1;
      ph_ref <= held ? 5 : (ph_ref + 1) % 8;
    end

  // range pin through two flops; the register loads at phase 5's rising edge and at every
  // edge while the switch follows the pin
  logic meta_ref = 1'b0, sync_ref = 1'b0, range_reg_ref = 1'b0;
  always @(posedge clk) begin
    meta_ref <= range_hi;
    sync_ref <= meta_ref;
    if (range_held || ph_ref == 4) range_reg_ref <= sync_ref;
  end

  // frame sampled at phase 0's rising edge, code out at phase 5's
  int   fine_expect = -1;           // set with a flash pattern, else -1
  int   pattern = -1;
  real  f_vin = 0.0;
  logic f_range = 1'b1;
  int   f_code = 0;
  int   f_pattern = -1;
  logic [7:1] f_bubble = '0;
  logic first_ref = 1'b1, changed_ref = 1'b0;
  logic exp_valid = 1'b0;
  int   exp_code = 0;
  logic exp_range_q = 1'b0;
  int   exp_pattern = -1;
  bit   out_edge = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n || held) begin
      first_ref   <= 1'b1;
      changed_ref <= 1'b0;
      exp_valid   <= 1'b0;
      exp_code    <= 0;
      exp_range_q <= 1'b0;
      exp_pattern <= -1;
      out_edge    <= 0;
    end else begin
      out_edge  <= (ph_ref == 4);
      exp_valid <= (ph_ref == 4) && !first_ref && !changed_ref && (sync_ref == range_reg_ref);
      if (ph_ref == 7) begin
        f_vin     <= vin;
        f_range   <= range_reg_ref;
        f_code    <= (fine_expect < 0) ? ideal_code(vin, range_reg_ref ? 0.8 : 0.5)
                                       : (ideal_code(vin, range_reg_ref ? 0.8 : 0.5) & ~7) | fine_expect;
        f_bubble  <= bubble;
        f_pattern <= pattern;
      end
      if (ph_ref == 4) begin
        exp_code    <= f_code;
        exp_range_q <= f_range;
        exp_pattern <= f_pattern;
        first_ref   <= 1'b0;
        changed_ref <= 1'b0;
      end else begin
        changed_ref <= changed_ref | (sync_ref != range_reg_ref);
      end
    end

  // checks, 10 ns after every edge
  task automatic check_outputs(input bit low_half);
    int    p, lo, c;
    bit    h;
    string at;
    logic  e_smp, e_cclk, e_fclk, e_fwin, e_range_sw, e_valid;
    p  = ph_ref;
    h  = held;
    c  = f_code >> 3;
    at = $sformatf("phase %0d%s", p, low_half ? "L" : "H");
    e_smp      = h || p >= 5;
    e_cclk     = !(!h && ((p <= 2 && low_half) || p == 3 || p == 4));
    e_fclk     = !(!h && p == 4 && low_half);
    e_fwin     = !h && (p == 3 || p == 4 || (p <= 2 && low_half));
    e_range_sw = range_held ? range_hi : range_reg_ref;
    e_valid    = !h && p == 5 && exp_valid;
    if (h || p >= 5 || p == 0) lo = 4;
    else if (p == 1)           lo = (c & 4) | 2;
    else if (p == 2)           lo = (c & 6) | 1;
    else                       lo = c;

    if (smp !== e_smp)         fail($sformatf("%s: smp = %b, expected %b", at, smp, e_smp));
    if (smp_b !== !e_smp)      fail($sformatf("%s: smp_b = %b", at, smp_b));
    if (cclk !== e_cclk)       fail($sformatf("%s: cclk = %b, expected %b", at, cclk, e_cclk));
    if (fclk !== e_fclk)       fail($sformatf("%s: fclk = %b, expected %b", at, fclk, e_fclk));
    if (fwin !== e_fwin)       fail($sformatf("%s: fwin = %b, expected %b", at, fwin, e_fwin));
    if (sel_lo !== 8'(1 << lo))
      fail($sformatf("%s: sel_lo = %b, expected tap %0d", at, sel_lo, lo));
    if ({sel_hi, 1'b0} !== 9'(1 << (lo + 1)))
      fail($sformatf("%s: sel_hi = %b, expected tap %0d", at, sel_hi, lo + 1));
    if (range_sw !== e_range_sw) fail($sformatf("%s: range_sw = %b, expected %b", at, range_sw, e_range_sw));
    if (valid !== e_valid)     fail($sformatf("%s: valid = %b, expected %b", at, valid, e_valid));
    if (code !== 6'(exp_code))
      fail($sformatf("%s: code = %0d (%b), expected %0d (vin %0.6f V, range %b)",
                     at, code, code, exp_code, f_vin, f_range));
    if (range_q !== exp_range_q) fail($sformatf("%s: range_q = %b, expected %b", at, range_q, exp_range_q));

    // once a frame, in the high half of phase 5
    if (!h && p == 5 && !low_half && out_edge) begin
      frames_compared++;
      if ((ana.fs_at_sample == 0.8) !== (f_range == 1'b1))
        fail("the model sampled in another range than the frame's");
      if (f_bubble != 0) bubble_frames++;
      if (exp_valid) begin
        frames_valid++;
        if (code === 6'(exp_code) && range_q === exp_range_q) seen[exp_range_q][exp_code] = 1;
      end
      if (exp_pattern >= 0) begin
        patterns_compared++;
        decoded[exp_pattern] = (^code === 1'bx) ? -2 : int'(code[2:0]);
        if (code !== 6'(exp_code)) begin
          pattern_misses++;
          $display("# flash pattern q7..q1 = %b: fine code %0d, table %0d",
                   7'(exp_pattern), decoded[exp_pattern], FINE_TABLE[exp_pattern]);
        end
      end
    end
  endtask

  always @(posedge clk) begin #10.0; check_outputs(1'b0); end
  always @(negedge clk) begin #10.0; check_outputs(1'b1); end

  // every thermometer with no, one or two wrong outputs, against the decoded patterns: a
  // clean thermometer reads exactly, k wrong outputs within k codes
  task automatic check_wrong_outputs();
    for (int t = 0; t <= 7; t++)
      for (int a = 0; a <= 7; a++)
        for (int b = a; b <= 7; b++) begin
          int    flips, pat, m;
          string what;
          if (a == b && a != 0) continue;
          flips = (a != 0) + (b != 0);
          pat   = thermometer(t) ^ (a ? 1 << (a - 1) : 0) ^ (b ? 1 << (b - 1) : 0);
          m     = decoded[pat];
          what  = $sformatf("thermometer %0d with %0d wrong (q%0d q%0d)", t, flips, a, b);
          if (m < 0) fail($sformatf("%s: pattern %b not decoded", what, 7'(pat)));
          else if (m > t + flips || m < t - flips)
            fail($sformatf("%s: pattern %b reads %0d", what, 7'(pat), m));
        end
  endtask

  // stimulus
  task automatic wait_phase(input int p);
    do begin @(posedge clk); #1.0; end while (held || ph_ref != p);
  endtask

  // input of the next frame, set while it tracks (phase 5)
  task automatic frame(input real v, input logic [7:1] bub = '0);
    wait_phase(5);
    vin         = v;
    bubble      = bub;
    pattern     = -1;
    fine_expect = -1;
  endtask

  // a lone bubble in window c: the model's thermometer of level f with bub inverted, read as
  // the table gives
  task automatic bubble_frame(input int c, input int f, input logic [7:1] bub);
    wait_phase(5);
    vin         = (8 * c + f + 0.5) * 0.8 / 64.0;
    bubble      = bub;
    pattern     = -1;
    fine_expect = FINE_TABLE[int'(thermometer(f) ^ bub)];
  endtask

  // a flash pattern in window c: the model's thermometer of level f, with bubble making it
  // the pattern
  task automatic pattern_frame(input int pat, input int c, input int f);
    wait_phase(5);
    vin         = (8 * c + f + 0.5) * 0.8 / 64.0;
    bubble      = 7'(pat) ^ thermometer(f);
    pattern     = pat;
    fine_expect = FINE_TABLE[pat];
  endtask

  // valid and range_q at the next n output edges
  task automatic next_outputs(input int n, output logic [7:0] vld, output logic [7:0] rq);
    for (int i = 0; i < n; i++) begin
      do begin @(posedge clk); #1.0; end while (!out_edge);
      #9.0;
      vld[i] = valid;
      rq[i]  = range_q;
    end
  endtask

  task automatic assert_reset();
    moves_checked = 1'b0;
    rst_n = 1'b0;
    #1.0;
    if (smp !== 1'b1 || smp_b !== 1'b0 || cclk !== 1'b1 || fclk !== 1'b1 || fwin !== 1'b0 ||
        valid !== 1'b0 || sel_lo !== 8'b0001_0000 || sel_hi !== 8'b0001_0000 || range_sw !== range_hi)
      fail($sformatf("1 ns after reset: smp %b smp_b %b cclk %b fclk %b fwin %b valid %b sel_lo %b sel_hi %b range_sw %b",
                     smp, smp_b, cclk, fclk, fwin, valid, sel_lo, sel_hi, range_sw));
    moves_checked = 1'b1;
  endtask

  real fs;
  logic [7:0] vld, rq;
  int  n_bad, first_bad;
  logic old_r;

  initial begin
    // power-up in reset, the pin undriven at first
    rst_n = 1'bx;
    #1.0 rst_n = 1'b0;
    range_hi = 1'b1;
    vin = 0.1031;
    repeat (4) @(posedge clk);
    #17.0 rst_n = 1'b1;
    moves_checked = 1'b1;
    repeat (2) frame(0.1031);

    // code sweep: each code's centre and 1 uV inside each edge, both ranges
    for (int r = 1; r >= 0; r--) begin
      frame(0.1031);
      range_hi = r[0];
      repeat (2) frame(0.1031);
      fs = r ? 0.8 : 0.5;
      for (int k = 0; k < 64; k++) begin
        frame((k + 0.5) * fs / 64.0);
        frame(k * fs / 64.0 + DV);
        frame((k + 1) * fs / 64.0 - DV);
      end
      frame(-0.02);
      frame(fs + 0.02);
    end

    // lone bubbles away from the edge in every window: level f, output j inverted, a 0 with
    // ones on both sides (j <= f - 2) or a 1 with zeros on both sides (j >= f + 3), below q1
    // counting as a one and above q7 as a zero; each reads one code off the level
    range_hi = 1'b1;
    repeat (3) frame(0.1031);
    for (int f = 0; f < 8; f++)
      for (int j = 1; j <= 7; j++)
        if (j <= f - 2 || j >= f + 3)
          bubble_frame((f + j) % 8, f, 7'(1 << (j - 1)));
    frame(0.3031);

    // all 128 flash patterns against the table, spread over windows and levels
    for (int pat = 0; pat < 128; pat++) pattern_frame(pat, pat % 8, (pat / 8) % 8);
    repeat (2) frame(0.3031);
    check_wrong_outputs();

    // reset in every phase, high and low half
    for (int p = 0; p < 8; p++)
      for (int half = 0; half < 2; half++) begin
        repeat (2) frame(0.0531 + 0.09 * p + 0.02 * half);
        wait_phase(p);
        #((half ? 40.0 : 5.0) - 1.0);
        assert_reset();
        vin = 0.7031 - 0.08 * p;
        repeat (2 + (p % 2)) @(posedge clk);
        #23.0 rst_n = 1'b1;
        next_outputs(2, vld, rq);
        if (vld[0] !== 1'b0) fail($sformatf("reset in phase %0d: first frame after reset marked valid", p));
        if (vld[1] !== 1'b1) fail($sformatf("reset in phase %0d: second frame after reset not valid", p));
      end

    // range flipped in every phase: exactly one frame not valid, old tag before, new after
    for (int p = 0; p < 8; p++) begin
      repeat (2) frame(0.3031);
      wait_phase(p);
      #10.0;
      old_r = range_hi;
      range_hi = ~range_hi;
      next_outputs(4, vld, rq);
      n_bad = 0;
      first_bad = -1;
      for (int i = 0; i < 4; i++) if (vld[i] !== 1'b1) begin n_bad++; if (first_bad < 0) first_bad = i; end
      if (n_bad != 1)
        fail($sformatf("range flip in phase %0d: %0d frames not valid, expected 1", p, n_bad));
      else
        for (int i = 0; i < 4; i++)
          if (rq[i] !== (i <= first_bad ? old_r : ~old_r))
            fail($sformatf("range flip in phase %0d: frame %0d tagged %b", p, i, rq[i]));
    end

    // a pulse on the pin inside one frame: that frame not valid, range kept
    repeat (2) frame(0.3031);
    wait_phase(0);
    #10.0 old_r = range_hi;
    range_hi = ~old_r;
    wait_phase(1);
    #10.0 range_hi = old_r;
    next_outputs(3, vld, rq);
    if (vld[0] !== 1'b0 || vld[1] !== 1'b1 || vld[2] !== 1'b1)
      fail($sformatf("range pulse: valid %b %b %b, expected 0 1 1", vld[0], vld[1], vld[2]));
    if (rq[0] !== old_r || rq[1] !== old_r || rq[2] !== old_r)
      fail("range pulse: range tag changed");

    repeat (2) frame(0.3031);

    // figures
    failures += ana.errors;
    if (frames_compared < 100 || ana.coarse_fired == 0 || ana.flash_fired == 0)
      $fatal(1, "bench did not run its frames (%0d compared)", frames_compared);
    if (patterns_compared != 128)
      $fatal(1, "bench compared %0d flash patterns, not 128", patterns_compared);
    begin
      int n[2];
      n = '{0, 0};
      for (int r = 0; r < 2; r++) for (int k = 0; k < 64; k++) n[r] += seen[r][k];
      $display("# frames compared %0d, valid %0d, with a bubble %0d; codes seen: 0.5 V range %0d, 0.8 V range %0d; analog-side errors %0d",
               frames_compared, frames_valid, bubble_frames, n[0], n[1], ana.errors);
      $display("# flash patterns compared %0d, missed %0d", patterns_compared, pattern_misses);
      $display("# cycles %0d", cycles);
      $display("failures = %0d", failures);
      $display("codes_checked = %0d", (n[0] < n[1]) ? n[0] : n[1]);
    end
    $finish;
  end

endmodule
