`timescale 1ns / 1ps

module guimon_ctrl_skew (
    input  logic clk, rst_n, range_hi, cmp_c,
    input  logic q1, q2, q3, q4, q5, q6, q7,
    output logic smp, smp_b,
    output logic sel_lo0, sel_lo1, sel_lo2, sel_lo3, sel_lo4, sel_lo5, sel_lo6, sel_lo7,
    output logic sel_hi1, sel_hi2, sel_hi3, sel_hi4, sel_hi5, sel_hi6, sel_hi7, sel_hi8,
    output logic cclk, fclk, fwin, range_sw,
    output logic code0, code1, code2, code3, code4, code5, valid, range_q
);

  logic [28:0] late, early;

  guimon_ctrl ctrl (
      .clk, .rst_n, .range_hi, .cmp_c, .q1, .q2, .q3, .q4, .q5, .q6, .q7,
      .smp(early[0]), .smp_b(early[1]),
      .sel_lo0(early[2]), .sel_lo1(early[3]), .sel_lo2(early[4]), .sel_lo3(early[5]),
      .sel_lo4(early[6]), .sel_lo5(early[7]), .sel_lo6(early[8]), .sel_lo7(early[9]),
      .sel_hi1(early[10]), .sel_hi2(early[11]), .sel_hi3(early[12]), .sel_hi4(early[13]),
      .sel_hi5(early[14]), .sel_hi6(early[15]), .sel_hi7(early[16]), .sel_hi8(early[17]),
      .cclk(early[18]), .fclk(early[19]), .fwin(fwin), .range_sw(early[20]),
      .code0(early[21]), .code1(early[22]), .code2(early[23]), .code3(early[24]),
      .code4(early[25]), .code5(early[26]), .valid(early[27]), .range_q(early[28]));

  // every output but fwin 1 ns late
  assign #1 late = early;

  assign {range_q, valid, code5, code4, code3, code2, code1, code0, range_sw, fclk, cclk,
          sel_hi8, sel_hi7, sel_hi6, sel_hi5, sel_hi4, sel_hi3, sel_hi2, sel_hi1,
          sel_lo7, sel_lo6, sel_lo5, sel_lo4, sel_lo3, sel_lo2, sel_lo1, sel_lo0,
          smp_b, smp} = late;

endmodule
