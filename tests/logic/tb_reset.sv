// Reset test of cal_sar: every output is known in reset and after releases on and between clock edges.
`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 31.25;
  localparam int RELEASES = 7;
  // release offsets after a rising edge: on it, 1 ps after, between, on the falling edge, 1 ps before
  // the next, and on the next edge from a delay of one period
  real offset[RELEASES] = '{0.0, 0.001, 5.0, 15.625, 25.0, 31.249, 31.25};

  logic       clk = 1'b0;
  logic       running = 1'b0;
  logic       rst_n;
  logic       trim_load;
  logic [4:0] trim_in;
  logic       cmp;
  logic       chg;
  logic       dis;
  logic       strobe;
  logic [4:0] trim;
  logic       cal_done;
  logic       amp_hold;

  int unknown = 0;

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

  always #(PERIOD / 2) if (running) clk = ~clk;

  // counts each output bit that is X or Z
  task automatic count(input string when);
    logic [9:0] outputs = {chg, dis, strobe, trim, cal_done, amp_hold};
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown++;
        $display("unknown output bit %0d %s", bit_index, when);
      end
    end
  endtask

  initial begin
    // INPUTS UNKNOWN, NO CLOCK
    rst_n = 1'bx;
    trim_load = 1'bx;
    trim_in = 'x;
    cmp = 1'bx;
    #5 rst_n = 1'b0;
    #5 count("after an asynchronous reset with no clock");

    // CLOCK RUNNING IN RESET
    running = 1'b1;
    repeat (4) @(negedge clk);
    count("after four clocks in reset");

    // RELEASES ON AND BETWEEN EDGES
    // odd releases load a stored code, even ones search with cmp toggling each cycle
    for (int release_index = 0; release_index < RELEASES; release_index++) begin
      trim_load = release_index[0];
      trim_in = 5'(release_index * 9);
      cmp = 1'b0;
      @(posedge clk);
      #(offset[release_index]) rst_n = 1'b1;
      #0.001 count($sformatf("just after release %0d at %0.3f ns", release_index, offset[release_index]));
      repeat (3) @(negedge clk);
      count($sformatf("three clocks after release %0d", release_index));
      repeat (500) begin
        @(negedge clk);
        cmp = ~cmp;
      end
      count($sformatf("500 clocks after release %0d", release_index));

      // asynchronous assertion between edges
      #3 rst_n = 1'b0;
      #0.001 count($sformatf("just after reset %0d asserted", release_index));
      repeat (3) @(negedge clk);
      count($sformatf("three clocks into reset %0d", release_index));
    end

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
