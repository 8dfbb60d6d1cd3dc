// Reset test of cal_sar: every output is known while reset is held and after the first clocks.
`timescale 1ns / 1ps

module tb_reset;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim_load;
  logic [4:0] trim_in;
  logic       cmp;
  logic       chg;
  logic       dis;
  logic       strobe;
  logic [4:0] trim;
  logic       cal_done;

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
    .cal_done (cal_done)
  );

  // counts each output bit that is X or Z
  task automatic count(input string when);
    logic [8:0] outputs = {chg, dis, strobe, trim, cal_done};
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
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
    repeat (4) begin
      #15.625 clk = 1'b1;
      #15.625 clk = 1'b0;
    end
    count("after four clocks in reset");

    // RELEASE WITH KNOWN INPUTS
    trim_load = 1'b0;
    trim_in = 5'd0;
    cmp = 1'b0;
    rst_n = 1'b1;
    repeat (100) begin
      #15.625 clk = 1'b1;
      #15.625 clk = 1'b0;
    end
    count("100 clocks after release");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
