`timescale 1ns/1ps

// one power-up: with LATE_CLOCK, rst_n is low from time 0 and released before clk first rises
module guimon_reset_run #(parameter bit LATE_CLOCK = 1'b0);

  localparam real TCK        = 62.5;
  localparam real CLK_START  = LATE_CLOCK ? 250.0 : 0.0;
  localparam int  MAX_CYCLES = 200;

  logic clk = 1'b0, rst_n = 1'bx, range_hi = ~LATE_CLOCK;
  real  vin = 0.2031;

  logic [7:1] bubble = '0;
  logic moves_checked = 1'b0;
  `include "guimon_dut.svh"

  int  unknown = 0, reads = 0;
  bit  done = 1'b0;

  task automatic read_outputs(input string when);
    int n = 0;
    foreach (dut_outputs[i]) if (dut_outputs[i] !== 1'b0 && dut_outputs[i] !== 1'b1) n++;
    reads++;
    unknown += n;
    if (n != 0)
      $display("# %0d unknown output bits at %0.3f ns (%s): %b", n, $realtime, when, dut_outputs);
  endtask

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
    if (LATE_CLOCK) begin
      // nonblocking, so that the flops see the edge from x at time 0
      rst_n <= 1'b0;
      repeat (8) #15.0 read_outputs("reset, clk stopped");
      rst_n = 1'b1;
      repeat (8) #15.0 read_outputs("released, clk stopped");
      read_cycles(24, "clk started after the release");
    end else begin
      // rst_n undriven for 5 ns, then asserted while clk runs
      #5.0 rst_n = 1'b0;
      #0.5 read_outputs("power-up reset asserted");
      read_cycles(16, "power-up reset held");
      #7.0 rst_n = 1'b1;
      read_cycles(24, "after release");

      // again in phase 2; phase 0 starts when smp falls
      @(negedge smp);
      @(posedge clk);
      @(posedge clk);
      #12.0 rst_n = 1'b0;
      #0.5 read_outputs("reset asserted in phase 2");
      read_cycles(8, "reset held");
      #7.0 rst_n = 1'b1;
      read_cycles(16, "after release");
    end
    done = 1'b1;
  end

endmodule

module tb_guimon_reset;

  guimon_reset_run #(.LATE_CLOCK(1'b0)) clock_running ();
  guimon_reset_run #(.LATE_CLOCK(1'b1)) clock_late ();

  initial begin
    wait (clock_running.done && clock_late.done);

`ifndef GUIMON_OUTPUT_BITS
    $fatal(1, "GUIMON_OUTPUT_BITS is not defined (run_logic.sh counts the module's output bits)");
`else
    if ($bits(clock_running.dut_outputs) != `GUIMON_OUTPUT_BITS)
      $fatal(1, "the bench reads %0d output bits, guimon_ctrl has %0d",
             $bits(clock_running.dut_outputs), `GUIMON_OUTPUT_BITS);
`endif
    if (clock_running.reads < 200 || clock_late.reads < 100)
      $fatal(1, "bench made %0d and %0d reads only", clock_running.reads, clock_late.reads);

    $display("# %0d reads with clk running in reset, %0d with clk started after the release, %0d output bits each",
             clock_running.reads, clock_late.reads, $bits(clock_running.dut_outputs));
    $display("# unknown output bits: %0d with clk running in reset, %0d with clk started after the release",
             clock_running.unknown, clock_late.unknown);
    $display("unknown_after_reset = %0d", clock_running.unknown + clock_late.unknown);
    $finish;
  end

endmodule
