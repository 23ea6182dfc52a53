// tb_guimon_ctrl: self-checking bench of guimon_ctrl inside the behavioural
// model of the analog side (guimon_analog_model).
//
// Stimulus, in order:
//   1. code sweep: in each range, for each code k, vin at the code's centre and
//      1 uV inside each of its two edges, then vin below 0 and above full scale;
//   2. bubbles: every lone 0 inside ones and every lone 1 inside zeros that the
//      flash thermometer can show away from its edge, injected into the
//      model's flash outputs;
//   3. reset: rst_n asserted in every phase 0..7, in the high and the low half
//      of the cycle, held two or three cycles and released off the edges;
//   4. range: range_hi flipped in every phase 0..7, and one short pulse.
//
// Checks, at 10 ns after every rising and every falling edge of clk, against
// a reference of the frame kept by the bench (phase, reset synchroniser,
// range synchroniser and register):
//   smp, smp_b, cclk, fclk as the frame specifies; sel_lo and sel_hi one-hot
//   on the expected window; range_sw; valid high only in phase 5 of a valid
//   frame; code and range_q equal to the last frame's expectation
//   (code = floor(64 vin / FS), clamped to 0..63, with FS the range the frame
//   was sampled in). Beside the reference, spec-level checks: the first frame
//   after a reset is not valid and the next one is; a single flip of the pin
//   makes exactly one of the next frames not valid, with the old range tag
//   before and the new one after it; a pulse on the pin inside a frame makes
//   that frame not valid and leaves the range. The model's own errors
//   (selects, settling, firing while tracking, range moves) count as failures.
//
// Prints: failures = N and codes_checked = N, the number of codes (0..63)
// compared in valid frames in both ranges (the smaller of the two counts).
// A time-out by cycles or a bench error ends the run with $fatal.

`timescale 1ns/1ps

module tb_guimon_ctrl;

  localparam real TCK        = 62.5;     // ns, 16 MHz
  localparam real CLK_START  = 0.0;
  localparam int  MAX_CYCLES = 12000;    // time-out of the whole bench, in cycles
  localparam real DV         = 1.0e-6;   // V, distance from a code edge

  // ---------------------------------------------------------------- signals
  logic clk = 1'b0, rst_n, range_hi = 1'b1;
  real  vin = 0.0;
  logic [7:1] bubble = '0;
  logic moves_checked = 1'b0;

  `include "guimon_dut.svh"

  // ---------------------------------------------------------------- bookkeeping
  int failures = 0;
  int frames_compared = 0, frames_valid = 0, bubble_frames = 0;
  bit seen [2][64];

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

  // ---------------------------------------------------------------- reference
  // Reset: asynchronous assert, release two rising edges after rst_n rises, and
  // the range switch one edge later; the frame stays in phase 5 until the release.
  int   rel_edges = 0;              // rising edges since rst_n rose, up to 3
  int   ph_ref = 5;                 // phase of the cycle now running
  logic held, range_held;           // frame held in phase 5; range switch on the pin
  assign held       = (rel_edges < 2);
  assign range_held = (rel_edges < 3);

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rel_edges <= 0;
      ph_ref    <= 5;
    end else begin
      if (rel_edges < 3) rel_edges <= rel_edges + 1;
      ph_ref <= held ? 5 : (ph_ref + 1) % 8;
    end

  // Range: the pin through two flops; the register loads it at the rising
  // edge of phase 5 and at every edge while the switch follows the pin.
  logic meta_ref = 1'b0, sync_ref = 1'b0, rreg_ref = 1'b0;
  always @(posedge clk) begin
    meta_ref <= range_hi;
    sync_ref <= meta_ref;
    if (range_held || ph_ref == 4) rreg_ref <= sync_ref;
  end

  // Frame: sampled at the rising edge of phase 0, output at that of phase 5.
  real  f_vin = 0.0;
  logic f_range = 1'b1;
  int   f_code = 0;
  logic [7:1] f_bubble = '0;
  logic first_ref = 1'b1, changed_ref = 1'b0;
  logic exp_valid = 1'b0;           // valid expected in the phase-5 cycle now running
  int   exp_code = 0;               // code register expected
  logic exp_rq = 1'b0;              // range_q expected
  bit   out_edge = 0;               // the last rising edge was an output edge

  always @(posedge clk or negedge rst_n)
    if (!rst_n || held) begin
      first_ref   <= 1'b1;
      changed_ref <= 1'b0;
      exp_valid   <= 1'b0;
      exp_code    <= 0;
      exp_rq      <= 1'b0;
      out_edge    <= 0;
    end else begin
      out_edge  <= (ph_ref == 4);
      exp_valid <= (ph_ref == 4) && !first_ref && !changed_ref && (sync_ref == rreg_ref);
      if (ph_ref == 7) begin        // the sampling edge
        f_vin    <= vin;
        f_range  <= rreg_ref;
        f_code   <= ideal_code(vin, rreg_ref ? 0.8 : 0.5);
        f_bubble <= bubble;
      end
      if (ph_ref == 4) begin        // the output edge
        exp_code    <= f_code;
        exp_rq      <= f_range;
        first_ref   <= 1'b0;
        changed_ref <= 1'b0;
      end else begin
        changed_ref <= changed_ref | (sync_ref != rreg_ref);
      end
    end

  // ---------------------------------------------------------------- checks
  task automatic check_outputs(input bit low_half);
    int   p, lo, c;
    bit   h;
    logic e_smp, e_cclk, e_fclk, e_fwin, e_rsw, e_valid;
    p = ph_ref;
    h = held;
    c = f_code >> 3;
    e_smp   = h || p >= 5;
    e_cclk  = !(!h && ((p <= 2 && low_half) || p == 3 || p == 4));
    e_fclk  = !(!h && p == 4 && low_half);
    e_fwin  = !h && (p == 3 || p == 4 || (p <= 2 && low_half));
    e_rsw   = range_held ? range_hi : rreg_ref;
    e_valid = !h && p == 5 && exp_valid;
    if (h || p >= 5 || p == 0) lo = 4;
    else if (p == 1)           lo = (c & 4) | 2;
    else if (p == 2)           lo = (c & 6) | 1;
    else                       lo = c;

    if (smp !== e_smp)     fail($sformatf("phase %0d%s: smp = %b, expected %b", p, low_half ? "L" : "H", smp, e_smp));
    if (smp_b !== !e_smp)  fail($sformatf("phase %0d%s: smp_b = %b", p, low_half ? "L" : "H", smp_b));
    if (cclk !== e_cclk)   fail($sformatf("phase %0d%s: cclk = %b, expected %b", p, low_half ? "L" : "H", cclk, e_cclk));
    if (fclk !== e_fclk)   fail($sformatf("phase %0d%s: fclk = %b, expected %b", p, low_half ? "L" : "H", fclk, e_fclk));
    if (fwin !== e_fwin)   fail($sformatf("phase %0d%s: fwin = %b, expected %b", p, low_half ? "L" : "H", fwin, e_fwin));
    if (sel_lo !== 8'(1 << lo))
      fail($sformatf("phase %0d%s: sel_lo = %b, expected tap %0d", p, low_half ? "L" : "H", sel_lo, lo));
    if ({sel_hi, 1'b0} !== 9'(1 << (lo + 1)))
      fail($sformatf("phase %0d%s: sel_hi = %b, expected tap %0d", p, low_half ? "L" : "H", sel_hi, lo + 1));
    if (range_sw !== e_rsw) fail($sformatf("phase %0d%s: range_sw = %b, expected %b", p, low_half ? "L" : "H", range_sw, e_rsw));
    if (valid !== e_valid)  fail($sformatf("phase %0d%s: valid = %b, expected %b", p, low_half ? "L" : "H", valid, e_valid));
    if (code !== 6'(exp_code)) fail($sformatf("phase %0d%s: code = %0d (%b), expected %0d (vin %0.6f V, range %b)",
                                              p, low_half ? "L" : "H", code, code, exp_code, f_vin, f_range));
    if (range_q !== exp_rq) fail($sformatf("phase %0d%s: range_q = %b, expected %b", p, low_half ? "L" : "H", range_q, exp_rq));

    // One comparison of each finished frame, in the high half of phase 5.
    if (!h && p == 5 && !low_half && out_edge) begin
      frames_compared++;
      if ((ana.fs_at_sample == 0.8) !== (f_range == 1'b1))
        fail("the model sampled in another range than the frame's");
      if (f_bubble != 0) bubble_frames++;
      if (exp_valid) begin
        frames_valid++;
        if (code === 6'(exp_code) && range_q === exp_rq) seen[exp_rq][exp_code] = 1;
      end
    end
  endtask

  always @(posedge clk) begin #10.0; check_outputs(1'b0); end
  always @(negedge clk) begin #10.0; check_outputs(1'b1); end

  // ---------------------------------------------------------------- stimulus
  // Wait for a rising edge that starts phase p (frame running), plus 1 ns.
  task automatic wait_phase(input int p);
    do begin @(posedge clk); #1.0; end while (held || ph_ref != p);
  endtask

  // Set the input of the next frame during its tracking (phase 5).
  task automatic frame(input real v, input logic [7:1] bub = '0);
    wait_phase(5);
    vin    = v;
    bubble = bub;
  endtask

  // Values seen at the next n output edges (high half of phase 5).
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
    if (smp !== 1'b1 || smp_b !== 1'b0 || cclk !== 1'b1 || fclk !== 1'b1 || valid !== 1'b0 ||
        sel_lo !== 8'b0001_0000 || sel_hi !== 8'b0001_0000 || range_sw !== range_hi)
      fail($sformatf("1 ns after reset: smp %b smp_b %b cclk %b fclk %b valid %b sel_lo %b sel_hi %b range_sw %b",
                     smp, smp_b, cclk, fclk, valid, sel_lo, sel_hi, range_sw));
    moves_checked = 1'b1;
  endtask

  real fs;
  logic [7:0] vld, rq;
  int  n_bad, first_bad;
  logic old_r;

  initial begin
    // Power-up in reset: the pin undriven, then low.
    rst_n = 1'bx;
    #1.0 rst_n = 1'b0;
    range_hi = 1'b1;
    vin = 0.1031;
    repeat (4) @(posedge clk);
    #17.0 rst_n = 1'b1;
    moves_checked = 1'b1;
    repeat (2) frame(0.1031);

    // 1. Code sweep in both ranges.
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

    // 2. Bubbles: level f in a window c, one flash output inverted at j, a
    //    0 with ones on both sides (j <= f - 2) or a 1 with zeros on both
    //    sides (j >= f + 3); below q1 counts as a one, above q7 as a zero.
    //    A flip at j = f - 1 or f + 2 leaves 1 0 1 or 0 1 0 at the edge, which
    //    reads either way; it is an error of one code and not a bubble here.
    range_hi = 1'b1;
    repeat (3) frame(0.1031);
    for (int f = 0; f < 8; f++)
      for (int j = 1; j <= 7; j++)
        if (j <= f - 2 || j >= f + 3)
          frame((8 * ((f + j) % 8) + f + 0.5) * 0.8 / 64.0, 7'(1 << (j - 1)));
    frame(0.3031);

    // 3. Reset in every phase, high and low half.
    for (int p = 0; p < 8; p++)
      for (int half = 0; half < 2; half++) begin
        repeat (2) frame(0.0531 + 0.09 * p + 0.02 * half);
        wait_phase(p);
        #((half ? 40.0 : 5.0) - 1.0);
        assert_reset();
        vin = 0.7031 - 0.08 * p;
        repeat (2 + (p % 2)) @(posedge clk);
        #23.0 rst_n = 1'b1;
        // The first frame after reset is not valid; the next one is.
        next_outputs(2, vld, rq);
        if (vld[0] !== 1'b0) fail($sformatf("reset in phase %0d: first frame after reset marked valid", p));
        if (vld[1] !== 1'b1) fail($sformatf("reset in phase %0d: second frame after reset not valid", p));
      end

    // 4. Range flipped in every phase.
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

    // A pulse on the pin inside one frame: that frame only, range kept.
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

    // ---- figures
    failures += ana.errors;
    if (frames_compared < 100 || ana.coarse_fired == 0 || ana.flash_fired == 0)
      $fatal(1, "bench did not run its frames (%0d compared)", frames_compared);
    begin
      int n[2];
      n = '{0, 0};
      for (int r = 0; r < 2; r++) for (int k = 0; k < 64; k++) n[r] += seen[r][k];
      $display("# frames compared %0d, valid %0d, with a bubble %0d; codes seen: 0.5 V range %0d, 0.8 V range %0d; analog-side errors %0d",
               frames_compared, frames_valid, bubble_frames, n[0], n[1], ana.errors);
      $display("failures = %0d", failures);
      $display("codes_checked = %0d", (n[0] < n[1]) ? n[0] : n[1]);
    end
    $finish;
  end

endmodule
