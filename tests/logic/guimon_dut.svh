// included inside a bench module that declares clk, rst_n, range_hi, vin, bubble and
// moves_checked, and the parameters TCK, CLK_START (ns before clk starts to toggle) and
// MAX_CYCLES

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

  // every output bit; run_logic.sh counts the module's output bits and the reset bench
  // compares the two
  wire [$bits({smp, smp_b, sel_lo, sel_hi, cclk, fclk, fwin, range_sw, code, valid, range_q}) - 1:0]
      dut_outputs = {smp, smp_b, sel_lo, sel_hi, cclk, fclk, fwin, range_sw, code, valid, range_q};

  guimon_analog_model ana (
      .clk(clk), .vin(vin), .smp(smp), .smp_b(smp_b), .sel_lo(sel_lo), .sel_hi(sel_hi),
      .cclk(cclk), .fclk(fclk), .range_sw(range_sw), .bubble(bubble),
      .moves_checked(moves_checked), .cmp_c(cmp_c), .q(q));

  initial begin
    #(CLK_START);
    forever #(TCK / 2.0) clk = ~clk;
  end

  // time-out, by cycles
  int cycles = 0;
  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "bench time-out after %0d cycles", cycles);
  end
