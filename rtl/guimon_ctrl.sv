// guimon_ctrl: conversion control of the Guimon coarse-fine ADC.
//
// One conversion is a frame of 8 cycles of clk (16 MHz, 62.5 ns), phases 0..7,
// each phase starting at a rising edge of clk:
//
//   phase 0  rising edge: the sampler opens (smp falls); window 4/5 (trial 100);
//            the coarse comparator evaluates in the low half (cclk low).
//   phase 1  rising edge: b2 <= cmp_c; window t/t+1, t = {b2,1,0}; coarse fires.
//   phase 2  rising edge: b1 <= cmp_c; window t/t+1, t = {b2,b1,1}; coarse fires.
//   phase 3  rising edge: b0 <= cmp_c; window c/c+1, c = {b2,b1,b0}; the
//            coarse comparator stays isolated (cclk low) until phase 5.
//   phase 4  falling edge: the flash fires (fclk low in the low half), 94 ns after
//            the window's last move.
//   phase 5  rising edge: the sampler closes (smp rises): 187.5 ns of tracking;
//            code <= {c, fine}; range_q, valid for this cycle;
//            range_sw <= synchronised range_hi; window back to 4/5.
//   phase 6, 7: tracking, window 4/5.
//
// The comparators evaluate while their clock is low and hold their output
// through reset, so each bit is captured at the edge that resets them.
//
// fwin lets the flash comparators' tap-side switches close: in the low halves of
// phases 0..2 and through phases 3 and 4. The flash closes them only once the
// coarse comparator has isolated its inputs (guimon_flash gates fwin with the
// coarse comparator's own isolation), so recharging the ladder's capacitors
// cannot disturb a coarse decision whatever the skew between fwin and cclk. At
// each rising edge of phases 1..3 fwin is low, so the window moves with no
// capacitor on the ladder and vlo settles fast for the next coarse
// decision; the flash's capacitors follow each trial window and start phase 3
// within one segment of the final one.
//
// Reset (rst_n) asserts asynchronously and releases synchronously through a
// two-flop synchroniser. It holds the frame in the state of phase 5: sampler
// tracking, window 4/5, comparator clocks high, range switch following the
// pin. The frame that ends first after the release is not marked valid; nor is
// a frame during which the synchronised range pin changed.
//
// Every output that drives an analog switch comes from registers through at
// most one gate (the comparator clocks: one gate of a register and clk), so it
// moves only at the clock edges that the frame names. The window selects are
// one-hot registers: they move only at rising edges. sel_hi(k+1) is the same
// signal as sel_lo(k), since the upper end of the window is always one tap
// above its lower end; synthesis gives each port its own driver.
//
// The range register is loaded from the synchroniser while reset holds: it is
// defined at the release if clk has risen at least once while rst_n was low.

`timescale 1ns / 1ps

module guimon_ctrl (
    input  logic clk,
    input  logic rst_n,       // asynchronous, active low
    input  logic range_hi,    // asynchronous: 1 = 0.8 V full scale, 0 = 0.5 V
    input  logic cmp_c,       // coarse comparator: 1 = hold above the tap sel_lo
    input  logic q1, q2, q3, q4, q5, q6, q7,  // flash thermometer, q1 lowest
    output logic smp,         // 1 = sampler tracking
    output logic smp_b,       // complement of smp
    output logic sel_lo0, sel_lo1, sel_lo2, sel_lo3,
    output logic sel_lo4, sel_lo5, sel_lo6, sel_lo7,   // one-hot: vlo = tap k
    output logic sel_hi1, sel_hi2, sel_hi3, sel_hi4,
    output logic sel_hi5, sel_hi6, sel_hi7, sel_hi8,   // one-hot: vhi = tap k
    output logic cclk,        // coarse comparator clock: low = evaluate (and isolated)
    output logic fclk,        // flash comparator clock: low = evaluate
    output logic fwin,        // flash taps on: low halves of phases 0..2, phases 3 and 4
    output logic range_sw,    // range switch of the string
    output logic code0, code1, code2, code3, code4, code5,  // code0 = LSB
    output logic valid,       // high for the one cycle of phase 5 of a good frame
    output logic range_q      // range in which the code was converted
);

  // ---------------------------------------------------------------- reset
  // Asynchronous assert, release at a rising edge two cycles after rst_n rises.
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // ---------------------------------------------------------------- range pin
  // Two-flop synchroniser; no reset: it follows the pin while reset holds.
  logic rng_meta, rng_sync;
  always_ff @(posedge clk) {rng_sync, rng_meta} <= {rng_meta, range_hi};

  // ---------------------------------------------------------------- phase
  logic [2:0] ph;                       // phase of the cycle now running
  logic       end_frame;                // the next rising edge starts phase 5
  assign end_frame = (ph == 3'd4);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) ph <= 3'd5;
    else             ph <= ph + 3'd1;

  // ---------------------------------------------------------------- SAR
  // The one-hot lower-window register is the SAR register: its index is the
  // trial (phases 0..2) or the coarse code c (phases 3, 4), and 4 elsewhere.
  logic [7:0] win;                      // win[k] = 1: vlo = tap k, vhi = tap k+1
  logic [2:0] trial, trial_nx;

  assign trial[2] = win[4] | win[5] | win[6] | win[7];
  assign trial[1] = win[2] | win[3] | win[6] | win[7];
  assign trial[0] = win[1] | win[3] | win[5] | win[7];

  logic b2, b1;
  assign {b2, b1} = trial[2:1];

  always_comb
    case (ph)
      3'd0:    trial_nx = {cmp_c, 2'b10};            // b2 decided; try b1
      3'd1:    trial_nx = {b2, cmp_c, 1'b1};         // b1 decided; try b0
      3'd2:    trial_nx = {b2, b1, cmp_c};           // b0 decided: c
      3'd3:    trial_nx = trial;                     // hold c for the flash
      default: trial_nx = 3'b100;                    // phases 5, 6, 7, 0
    endcase

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) win <= 8'b0001_0000;
    else             win <= 8'b1 << trial_nx;

  // ---------------------------------------------------------------- clocks
  // en_coarse: posedge register, high through phases 0..2. cclk is low in the
  // low halves of those phases; en_coarse changes while clk is high, where the
  // gate is blocked.
  // The coarse comparator then stays isolated from phase 2's falling edge to
  // phase 5's rising edge, so that its isolation can gate the flash's tap-side
  // switches (guimon_flash) through the whole time fwin is high: c_hold, a
  // negedge register, is high from phase 2's falling edge to phase 3's, across
  // the rising edge where en_coarse falls and win_final rises, and win_final
  // covers phases 3 and 4. Each of the three moves only while another one
  // holds cclk low, so cclk has no glitch.
  // en_flash: posedge register, high through phase 4. fclk is low only in the
  // low half of phase 4; en_flash changes while clk is high, where the gate is
  // blocked.
  logic en_coarse, en_flash, c_hold, win_final;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) en_coarse <= 1'b0;
    else             en_coarse <= (ph == 3'd7) | (ph == 3'd0) | (ph == 3'd1);

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) c_hold <= 1'b0;
    else             c_hold <= (ph == 3'd2);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) win_final <= 1'b0;
    else             win_final <= (ph == 3'd2) | (ph == 3'd3);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) en_flash <= 1'b0;
    else             en_flash <= (ph == 3'd3);

  assign cclk = ~((~clk & en_coarse) | c_hold | win_final);
  assign fclk = ~(~clk & en_flash);

  // fwin: the low halves of phases 0..2 and phases 3 and 4. win_final is a
  // posedge register (a decode of ph would glitch where ph steps from 3 to 4).
  assign fwin = win_final | (~clk & en_coarse);

  // ---------------------------------------------------------------- sampler
  // track: posedge register, high in phases 5..7: rises at the rising edge of
  // phase 5 (tracking starts; the flash fired 31 ns before) and falls at the
  // rising edge of phase 0 (the sampling instant).
  logic track;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) track <= 1'b1;
    else             track <= (ph == 3'd4) | (ph == 3'd5) | (ph == 3'd6);

  assign smp   = track;
  assign smp_b = ~smp;

  // ---------------------------------------------------------------- fine code
  // Majority of three neighbours removes a lone bubble (a 0 between two ones
  // or a 1 between two zeros); below q1 reads as 1 and above q7 as 0. A single
  // wrong output next to the edge (1 0 1 0 ..., 1 1 0 1 0 ...) reads as the
  // code between its two readings. The clean thermometer is then encoded to
  // its count of ones.
  logic [8:0] th;
  logic [7:1] tc;
  logic [2:0] fine;

  assign th = {1'b0, q7, q6, q5, q4, q3, q2, q1, 1'b1};

  for (genvar j = 1; j <= 7; j++) begin : g_majority
    assign tc[j] = (th[j-1] & th[j]) | (th[j] & th[j+1]) | (th[j-1] & th[j+1]);
  end

  assign fine[2] = tc[4];
  assign fine[1] = tc[6] | (tc[2] & ~tc[4]);
  assign fine[0] = tc[7] | (tc[5] & ~tc[6]) | (tc[3] & ~tc[4]) | (tc[1] & ~tc[2]);

  // ---------------------------------------------------------------- range
  // range_reg drives the string's range switch: loaded at the rising edge of
  // phase 5 and on every edge while reset holds. While reset holds the switch
  // follows the pin itself, so it is defined before the clock has run; at the
  // release range_reg already holds the pin's value (a stable pin), so the
  // switch keeps its state.
  // frame_bad marks the frame now running as not valid: it is the first one
  // after reset, or the synchronised pin has differed from range_reg at one
  // of the edges since range_reg was loaded.
  logic range_reg, frame_bad;

  always_ff @(posedge clk)
    if (!rst_sync_n || end_frame) range_reg <= rng_sync;

  assign range_sw = rst_sync_n ? range_reg : range_hi;

  // ---------------------------------------------------------------- output
  logic [5:0] code_reg;
  logic       valid_reg, range_q_reg;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      code_reg    <= 6'd0;
      range_q_reg <= 1'b0;
      valid_reg   <= 1'b0;
      frame_bad   <= 1'b1;
    end else begin
      valid_reg <= end_frame & ~frame_bad & (rng_sync == range_reg);
      if (end_frame) begin
        code_reg    <= {trial, fine};
        range_q_reg <= range_reg;
        frame_bad   <= 1'b0;
      end else begin
        frame_bad   <= frame_bad | (rng_sync != range_reg);
      end
    end

  // ---------------------------------------------------------------- ports
  assign {sel_lo7, sel_lo6, sel_lo5, sel_lo4, sel_lo3, sel_lo2, sel_lo1, sel_lo0} = win;
  assign {sel_hi8, sel_hi7, sel_hi6, sel_hi5, sel_hi4, sel_hi3, sel_hi2, sel_hi1} = win;
  assign {code5, code4, code3, code2, code1, code0} = code_reg;
  assign valid   = valid_reg;
  assign range_q = range_q_reg;

endmodule
