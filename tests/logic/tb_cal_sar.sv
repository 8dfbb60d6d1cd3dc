// Self-checking bench of cal_sar around the real-number model of the replica.
`timescale 1ns / 1ps

module tb_cal_sar;

  localparam real PERIOD = 31.25;
  localparam real THRESHOLD = 12.0 / 19.0;
  localparam int BIAS = 64;
  localparam int DISCHARGE = 16;
  localparam int CHARGE = 65;
  localparam int TRIAL = DISCHARGE + CHARGE + 1;
  localparam int SYNC = 2;
  localparam int DONE_EDGE = SYNC + BIAS + 5 * TRIAL;
  localparam int HOLD = 1;
  localparam int HOLD_EDGE = SYNC + HOLD;
  localparam int RESET_CODE = 13;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trim_load = 1'b0;
  logic [4:0] trim_in = '0;
  logic       cmp;
  logic       chg;
  logic       dis;
  logic       strobe;
  logic [4:0] trim;
  logic       cal_done;
  logic       amp_hold;

  int failures = 0;
  int edges = 0;

  cal_sar dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .trim_load(trim_load),
    .trim_in  (trim_in),
    .cmp      (cmp),
    .chg      (chg),
    .dis      (dis),
    .strobe   (strobe),
    .trim     (trim),
    .cal_done (cal_done),
    .amp_hold (amp_hold)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // REPLICA
  // the passives are scaled so that the crossing lands half a code above the target, which the search must find
  localparam real VDD = 1.8;
  real r_rep;
  real c_fixed;
  real c_lsb;
  real threshold;
  real vdd = VDD;
  real vrep;

  replica_model replica (
    .chg      (chg),
    .dis      (dis),
    .strobe   (strobe),
    .trim     (trim),
    .vdd      (vdd),
    .r_rep    (r_rep),
    .c_fixed  (c_fixed),
    .c_lsb    (c_lsb),
    .threshold(threshold),
    .vrep     (vrep),
    .cmp      (cmp)
  );

  // tau at which vrep reaches the threshold at the strobe
  function automatic real tau_crossing();
    return CHARGE * PERIOD * 1.0e-9 / $ln(1.0 / (1.0 - replica.THRESHOLD));
  endfunction

  task automatic place(input int code);
    c_fixed = replica.C_FIXED;
    c_lsb = replica.C_LSB;
    threshold = replica.THRESHOLD;
    r_rep = tau_crossing() / (c_fixed + (code + 0.5) * c_lsb);
  endtask

  // PROTOCOL MONITOR
  int  chg_run = 0;
  int  dis_run = 0;
  int  strobes = 0;
  int  edge_done = -1;
  int  edge_hold = -1;
  int  first_chg = -1;
  logic [4:0] trim_before = '0;

  always @(posedge clk) begin
    if (rst_n) edges <= edges + 1;
    #1;
    if (rst_n) begin
      check(!(chg && dis), "chg and dis high together");
      if (chg) chg_run++;
      else if (chg_run != 0) begin
        check(chg_run == CHARGE, $sformatf("chg high for %0d cycles, not %0d", chg_run, CHARGE));
        chg_run = 0;
      end
      if (chg && first_chg < 0) first_chg = edges;
      if (dis) dis_run++;
      else if (dis_run != 0) begin
        if (strobes > 0)
          check(dis_run == DISCHARGE, $sformatf("dis high for %0d cycles, not %0d", dis_run, DISCHARGE));
        dis_run = 0;
      end
      if (strobe) begin
        strobes++;
        check(!chg, "strobe while chg is high");
      end
      if (chg) check(trim == trim_before, "trim moved during a charge");
      trim_before = trim;
      if (cal_done && edge_done < 0) edge_done = edges;
      if (edge_hold >= 0) check(!amp_hold, "amp_hold high again after its release");
      else if (!amp_hold) edge_hold = edges;
    end
  end

  always @(posedge strobe) begin
    #(PERIOD + 1);
    check(!strobe, "strobe longer than one cycle");
  end

  // RUNS
  task automatic reset_and_release(input bit load, input logic [4:0] value);
    rst_n = 1'b0;
    trim_load = load;
    trim_in = value;
    #1;
    check(trim == 5'(RESET_CODE) && !chg && dis && !strobe && !cal_done && amp_hold,
          "outputs not reset before a clock edge");
    repeat (3) @(negedge clk);
    check(trim == 5'(RESET_CODE) && !chg && dis && !strobe && !cal_done && amp_hold,
          "outputs not at their reset values");
    edges = 0;
    chg_run = 0;
    dis_run = 0;
    strobes = 0;
    edge_done = -1;
    edge_hold = -1;
    first_chg = -1;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic search(input int code);
    place(code);
    reset_and_release(1'b0, 5'd0);
    repeat (DONE_EDGE + 40) @(negedge clk);
    check(cal_done, $sformatf("target %0d: cal_done low", code));
    check(trim == 5'(code), $sformatf("target %0d: trim %0d, tau %0.4f us", code, trim, replica.tau * 1.0e6));
    check(strobes == 5, $sformatf("target %0d: %0d strobes", code, strobes));
    check(edge_done == DONE_EDGE, $sformatf("target %0d: cal_done at edge %0d, not %0d", code, edge_done, DONE_EDGE));
    check(first_chg == SYNC + BIAS + DISCHARGE, $sformatf("target %0d: first charge at edge %0d", code, first_chg));
    check(edge_hold == HOLD_EDGE, $sformatf("target %0d: amp_hold fell at edge %0d, not %0d", code, edge_hold, HOLD_EDGE));
    check(!chg && dis, $sformatf("target %0d: replica not parked discharged", code));
  endtask

  task automatic warm_start(input int code);
    place(31 - code);
    reset_and_release(1'b1, 5'(code));
    repeat (SYNC + 1) @(negedge clk);
    trim_in = ~5'(code);
    repeat (DONE_EDGE + 40) @(negedge clk);
    check(trim == 5'(code), $sformatf("warm start %0d: trim %0d", code, trim));
    check(!cal_done, $sformatf("warm start %0d: cal_done high", code));
    check(strobes == 0 && first_chg < 0, $sformatf("warm start %0d: a search ran", code));
    check(edge_hold == HOLD_EDGE, $sformatf("warm start %0d: amp_hold fell at edge %0d, not %0d", code, edge_hold, HOLD_EDGE));
    trim_load = 1'b0;
  endtask

  task automatic reset_mid_search();
    place(20);
    reset_and_release(1'b0, 5'd0);
    repeat (SYNC + BIAS + 2 * TRIAL + 30) @(negedge clk);
    search(7);
  endtask

  initial begin
    for (int code = 0; code < 32; code++) search(code);
    warm_start(0);
    warm_start(31);
    warm_start(21);
    reset_mid_search();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
