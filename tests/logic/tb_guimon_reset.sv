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

  logic [7:1] bubble = '0;          // no bubble injected here
  logic moves_checked = 1'b0;
  `include "guimon_dut.svh"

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
