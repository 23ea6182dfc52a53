`timescale 1ns/1ps

// errors counts every use that the real circuit would not survive
module guimon_analog_model #(
    parameter real T_DEC    = 5.0,   // ns
    parameter real T_SETTLE = 25.0,  // ns, least settling before a decision
    parameter real T_MOVE   = 2.0,   // ns, an output may move this long after its clk edge
    parameter real T_PULSE  = 30.0   // ns, shortest pulse of cclk, fclk and smp
) (
    input  logic clk,
    input  real  vin,
    input  logic smp, smp_b,
    input  logic [7:0] sel_lo,       // sel_lo[k]: vlo = tap k
    input  logic [8:1] sel_hi,       // sel_hi[k]: vhi = tap k
    input  logic cclk, fclk, range_sw,
    input  logic [7:1] bubble,       // flash outputs to invert
    input  logic moves_checked,      // 0 while a reset may move outputs at any time
    output logic cmp_c,
    output logic [7:1] q
);

  int  errors = 0;
  int  coarse_fired = 0, flash_fired = 0;
  real hold = 0.0;
  real t_sel = -1.0e9, t_rng = -1.0e9, t_clk_rise = -1.0e9;
  real fs_at_sample = 0.8;

  initial begin
    cmp_c = 1'b0;
    q     = '0;
  end

  function automatic real full_scale();
    return (range_sw === 1'b1) ? 0.8 : 0.5;
  endfunction

  function automatic int onehot_index(input logic [8:0] v);
    int n = 0, k = -1;
    for (int i = 0; i <= 8; i++) if (v[i] === 1'b1) begin n++; k = i; end
      else if (v[i] !== 1'b0) return -1;
    return (n == 1) ? k : -1;
  endfunction

  task automatic report(input string what);
    errors++;
    if (errors <= 20) $display("ANALOG ERROR at %0.3f ns: %s", $realtime, what);
  endtask

  // sampler: hold takes vin when smp falls
  always @(negedge smp) begin
    hold = vin;
    fs_at_sample = full_scale();
  end
  always @(smp or smp_b)
    #0.5 if (smp_b !== ~smp) report("smp_b is not the complement of smp");

  // selects and range switch
  always @(posedge clk) t_clk_rise = $realtime;
  always @(sel_lo or sel_hi) begin
    t_sel = $realtime;
    if (moves_checked && $realtime - t_clk_rise > T_MOVE)
      report($sformatf("select moved %0.3f ns after a rising edge", $realtime - t_clk_rise));
  end
  always @(range_sw) t_rng = $realtime;

  // a second move of a select after one rising edge is a glitch
  logic [16:0] sel_prev = '0, sel_moved = '0;
  always @(posedge clk) sel_moved = '0;
  always @(sel_lo or sel_hi) begin
    logic [16:0] now, diff;
    now  = {sel_hi, sel_lo};
    diff = now ^ sel_prev;
    if (moves_checked && (diff & sel_moved) != 0)
      report($sformatf("select glitch: %b moved twice since the rising edge", diff & sel_moved));
    sel_moved = sel_moved | diff;
    sel_prev  = now;
  end

  // each edge of cclk, fclk and smp within T_MOVE of its clk edge, each pulse at least T_PULSE
  real t_clk_fall = -1.0e9;
  always @(negedge clk) t_clk_fall = $realtime;

  task automatic check_edge(input string who, input real t_ref, inout real t_last);
    if (moves_checked) begin
      if ($realtime - t_ref > T_MOVE)
        report($sformatf("%s moved %0.3f ns after its clk edge", who, $realtime - t_ref));
      if ($realtime - t_last < T_PULSE)
        report($sformatf("%s pulse of %0.3f ns", who, $realtime - t_last));
    end
    t_last = $realtime;
  endtask

  real t_cclk = -1.0e9, t_fclk = -1.0e9, t_smp = -1.0e9;
  always @(negedge cclk) check_edge("cclk fall", t_clk_fall, t_cclk);
  always @(posedge cclk) check_edge("cclk rise", t_clk_rise, t_cclk);
  always @(negedge fclk) check_edge("fclk fall", t_clk_fall, t_fclk);
  always @(posedge fclk) check_edge("fclk rise", t_clk_rise, t_fclk);
  always @(negedge smp)  check_edge("smp fall",  t_clk_rise, t_smp);
  always @(posedge smp)  check_edge("smp rise",  t_clk_rise, t_smp);

  // checks at every decision
  task automatic check_decision(input string who, output real vlo, output real vhi);
    int lo, hi;
    real fs;
    lo = onehot_index({1'b0, sel_lo});
    hi = onehot_index({sel_hi, 1'b0});
    fs = full_scale();
    if (lo < 0) begin report({who, ": sel_lo not one-hot"}); lo = 0; end
    if (hi < 0) begin report({who, ": sel_hi not one-hot"}); hi = lo + 1; end
    if (hi != lo + 1) report($sformatf("%s: window %0d/%0d is not one tap wide", who, lo, hi));
    if (smp !== 1'b0) report({who, ": fired while the sampler tracks"});
    if ($realtime - t_sel < T_SETTLE)
      report($sformatf("%s: select moved %0.3f ns before the decision", who, $realtime - t_sel));
    if ($realtime - t_rng < T_SETTLE || fs != fs_at_sample)
      report({who, ": range switch moved during the conversion"});
    vlo = lo * fs / 8.0;
    vhi = hi * fs / 8.0;
  endtask

  // coarse comparator: hold against vlo
  always @(negedge cclk) begin
    real vlo, vhi;
    logic d;
    coarse_fired++;
    check_decision("coarse", vlo, vhi);
    d = (hold > vlo);
    cmp_c <= #(T_DEC) d;
  end

  // flash: hold against the seven ladder taps between vlo and vhi, then bubble inverts outputs
  always @(negedge fclk) begin
    real vlo, vhi;
    logic [7:1] d;
    flash_fired++;
    check_decision("flash", vlo, vhi);
    for (int j = 1; j <= 7; j++) d[j] = (hold > vlo + j * (vhi - vlo) / 8.0);
    q <= #(T_DEC) (d ^ bubble);
  end

endmodule
