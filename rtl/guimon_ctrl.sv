`timescale 1ns / 1ps

module guimon_ctrl (
    input  logic clk,
    input  logic rst_n,       // asynchronous assert, synchronous release
    input  logic range_hi,    // asynchronous, 1 = 0.8 V full scale
    input  logic cmp_c,       // coarse comparator, 1 = hold above vlo
    input  logic q1, q2, q3, q4, q5, q6, q7,  // flash thermometer, q1 lowest
    output logic smp,         // 1 = sampler tracking
    output logic smp_b,
    output logic sel_lo0, sel_lo1, sel_lo2, sel_lo3,
    output logic sel_lo4, sel_lo5, sel_lo6, sel_lo7,
    output logic sel_hi1, sel_hi2, sel_hi3, sel_hi4,
    output logic sel_hi5, sel_hi6, sel_hi7, sel_hi8,
    output logic cclk,        // low = evaluate, inputs isolated
    output logic fclk,        // low = evaluate
    output logic fwin,        // 1 = flash tap-side switches may close
    output logic range_sw,
    output logic code0, code1, code2, code3, code4, code5,  // code0 = LSB
    output logic valid,
    output logic range_q
);

  // reset synchroniser
  // range_live_n rises one edge after rst_sync_n so that the range register has loaded the
  // synchronised pin at least once before it takes over the switch
  logic rst_meta, rst_sync_n, range_live_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {range_live_n, rst_sync_n, rst_meta} <= 3'b000;
    else        {range_live_n, rst_sync_n, rst_meta} <= {rst_sync_n, rst_meta, 1'b1};

  // range pin synchroniser
  logic range_meta, range_sync;
  always_ff @(posedge clk) {range_sync, range_meta} <= {range_meta, range_hi};

  // phase counter, held in phase 5 by reset
  // phase k starts at a rising edge, and the sample is taken at phase 0's
  logic [2:0] ph;
  logic       end_frame;
  assign end_frame = (ph == 3'd4);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) ph <= 3'd5;
    else             ph <= ph + 3'd1;

  // SAR
  // the one-hot window register is the SAR register, and win[k] puts vlo on tap k and vhi on
  // tap k+1. each decision is read at the rising edge that resets its comparator, because the
  // comparators keep their decision through reset
  logic [7:0] win;
  logic [2:0] trial, trial_next;
  logic       b2, b1;

  assign trial[2] = win[4] | win[5] | win[6] | win[7];
  assign trial[1] = win[2] | win[3] | win[6] | win[7];
  assign trial[0] = win[1] | win[3] | win[5] | win[7];
  assign {b2, b1}  = trial[2:1];

  always_comb
    case (ph)
      3'd0:    trial_next = {cmp_c, 2'b10};
      3'd1:    trial_next = {b2, cmp_c, 1'b1};
      3'd2:    trial_next = {b2, b1, cmp_c};
      3'd3:    trial_next = trial;
      default: trial_next = 3'b100;
    endcase

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) win <= 8'b0001_0000;
    else             win <= 8'b1 << trial_next;

  // comparator clocks and fwin
  // the coarse comparator stays isolated from phase 2's falling edge to phase 5's rising edge
  // while the flash's tap-side capacitors settle on the final window. each low pulse is a
  // rising-edge register ANDed with a falling-edge one, so only one input of a term moves at any
  // clk edge and no clock reaches a gate, which keeps the clocks free of glitches
  logic [1:0] coarse_rise, coarse_fall;
  logic       coarse_hold, win_final, flash_rise, flash_fall, coarse_eval;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      coarse_rise <= 2'b00;
      win_final   <= 1'b0;
      flash_rise  <= 1'b0;
    end else begin
      coarse_rise <= {ph == 3'd0, ph == 3'd7};   // [k] through phase k
      win_final   <= (ph == 3'd2) | (ph == 3'd3); // through phases 3 and 4
      flash_rise  <= (ph == 3'd3);                // through phase 4
    end

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      coarse_fall <= 2'b00;
      coarse_hold <= 1'b0;
      flash_fall  <= 1'b0;
    end else begin
      coarse_fall <= {ph == 3'd1, ph == 3'd0};   // [k] from phase k's falling edge to k+1's
      coarse_hold <= (ph == 3'd2);
      flash_fall  <= (ph == 3'd4);
    end

  // coarse_hold bridges phase 3's rising edge, where win_final rises
  assign coarse_eval = |(coarse_rise & coarse_fall) | coarse_hold | win_final;
  assign cclk = ~coarse_eval;
  assign fwin = coarse_eval;
  assign fclk = ~(flash_rise & flash_fall);

  // sampler: tracks in phases 5..7, opens at phase 0's rising edge
  logic track;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) track <= 1'b1;
    else             track <= (ph == 3'd4) | (ph == 3'd5) | (ph == 3'd6);

  assign smp   = track;
  assign smp_b = ~track;

  // fine code
  // a count of ones reads k wrong outputs within k codes of the edge. a majority of three ahead
  // of the count would read two adjacent wrong outputs 3 codes off (docs/notes/logic_signoff.md)
  logic [7:1] q;
  logic [2:0] fine;

  assign q = {q7, q6, q5, q4, q3, q2, q1};

  always_comb begin
    fine = 3'd0;
    for (int j = 1; j <= 7; j++) fine = fine + 3'(q[j]);
  end

  // range
  // the switch follows the pin while reset holds, then the range register loaded at phase 5.
  // a frame is not valid when it is the first after reset or when the synchronised pin has
  // differed from the register since it was loaded
  logic range_reg, frame_bad;

  always_ff @(posedge clk)
    if (!range_live_n || end_frame) range_reg <= range_sync;

  assign range_sw = range_live_n ? range_reg : range_hi;

  // output register, at phase 5's rising edge
  logic [5:0] code_reg;
  logic       valid_reg, range_q_reg;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      code_reg    <= 6'd0;
      range_q_reg <= 1'b0;
      valid_reg   <= 1'b0;
      frame_bad   <= 1'b1;
    end else begin
      valid_reg <= end_frame & ~frame_bad & (range_sync == range_reg);
      if (end_frame) begin
        code_reg    <= {trial, fine};
        range_q_reg <= range_reg;
        frame_bad   <= 1'b0;
      end else begin
        frame_bad   <= frame_bad | (range_sync != range_reg);
      end
    end

  // sel_hi(k+1) is the same signal as sel_lo(k); synthesis gives each port its own driver
  assign {sel_lo7, sel_lo6, sel_lo5, sel_lo4, sel_lo3, sel_lo2, sel_lo1, sel_lo0} = win;
  assign {sel_hi8, sel_hi7, sel_hi6, sel_hi5, sel_hi4, sel_hi3, sel_hi2, sel_hi1} = win;
  assign {code5, code4, code3, code2, code1, code0} = code_reg;
  assign valid   = valid_reg;
  assign range_q = range_q_reg;

endmodule
