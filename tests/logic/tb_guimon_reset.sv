// tb_guimon_reset: unknown output bits of guimon_ctrl after reset, in Icarus.
//
// Every register starts unknown (x), as at power-up in simulation; rst_n is
// undriven (x) for the first 5 ns, then asserted while clk runs. The 29
// output bits are read 0.5 ns after each assertion of reset and at four points
// of every cycle (3, 18, 34 and 50 ns after the rising edge):
//   - 16 cycles while the power-up reset holds, 24 cycles after its release;
//   - reset asserted again in phase 2 of a frame (the model converting), 8
//     cycles held, 16 cycles after the release.
// Prints: unknown_after_reset = N, the count of output bits read as x or z.
// A time-out by cycles ends the run with $fatal.

`timescale 1ns/1ps

module tb_guimon_reset;

  localparam real TCK        = 62.5;
  localparam int  MAX_CYCLES = 200;

  logic clk = 1'b0, rst_n = 1'bx, range_hi = 1'b1;
  real  vin = 0.2031;

  logic       cmp_c;
  logic [7:1] q;
  logic       smp, smp_b, cclk, fclk, fwin, range_sw, valid, range_q;
  logic [7:0] sel_lo;
  logic [8:1] sel_hi;
  logic [5:0] code;

  guimon_ctrl dut (
      .clk(clk), .rst_n(rst_n), .range_hi(range_hi), .cmp_c(cmp_c),
      .q1(q[1]), .q2(q[2]), .q3(q[3]), .q4(q[4]), .q5(q[5]), .q6(q[6]), .q7(q[7]),
      .smp(smp), .smp_b(smp_b),
      .sel_lo0(sel_lo[0]), .sel_lo1(sel_lo[1]), .sel_lo2(sel_lo[2]), .sel_lo3(sel_lo[3]),
      .sel_lo4(sel_lo[4]), .sel_lo5(sel_lo[5]), .sel_lo6(sel_lo[6]), .sel_lo7(sel_lo[7]),
      .sel_hi1(sel_hi[1]), .sel_hi2(sel_hi[2]), .sel_hi3(sel_hi[3]), .sel_hi4(sel_hi[4]),
      .sel_hi5(sel_hi[5]), .sel_hi6(sel_hi[6]), .sel_hi7(sel_hi[7]), .sel_hi8(sel_hi[8]),
      .cclk(cclk), .fclk(fclk), .fwin(fwin), .range_sw(range_sw),
      .code0(code[0]), .code1(code[1]), .code2(code[2]),
      .code3(code[3]), .code4(code[4]), .code5(code[5]),
      .valid(valid), .range_q(range_q));

  guimon_analog_model ana (
      .clk(clk), .vin(vin), .smp(smp), .smp_b(smp_b), .sel_lo(sel_lo), .sel_hi(sel_hi),
      .cclk(cclk), .fclk(fclk), .range_sw(range_sw), .bubble(7'b0),
      .moves_checked(1'b0), .cmp_c(cmp_c), .q(q));

  always #(TCK / 2.0) clk = ~clk;

  int cycles = 0;
  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "bench time-out after %0d cycles", cycles);
  end

  wire [28:0] outs = {smp, smp_b, sel_lo, sel_hi, cclk, fclk, fwin, range_sw, code, valid, range_q};

  int unknown = 0, reads = 0;

  task automatic read_outputs(input string when);
    int n = 0;
    for (int i = 0; i < 29; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) n++;
    reads++;
    unknown += n;
    if (n != 0) $display("# %0d unknown output bits at %0.3f ns (%s): %b", n, $realtime, when, outs);
  endtask

  // Four reads in each of the next n cycles, from the next rising edge on.
  task automatic read_cycles(input int n, input string when);
    repeat (n) begin
      @(posedge clk);
      #3.0  read_outputs(when);
      #15.0 read_outputs(when);
      #16.0 read_outputs(when);
      #16.0 read_outputs(when);
    end
  endtask

  initial begin
    #5.0 rst_n = 1'b0;
    #0.5 read_outputs("power-up reset asserted");
    read_cycles(16, "power-up reset held");
    #7.0 rst_n = 1'b1;
    read_cycles(24, "after release");

    // Second reset in phase 2 of a frame: phase 0 starts when smp falls.
    @(negedge smp);
    @(posedge clk);
    @(posedge clk);
    #12.0 rst_n = 1'b0;
    #0.5 read_outputs("reset asserted in phase 2");
    read_cycles(8, "reset held");
    #7.0 rst_n = 1'b1;
    read_cycles(16, "after release");

    if (reads < 200) $fatal(1, "bench made %0d reads only", reads);
    $display("# %0d reads of 29 output bits", reads);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
