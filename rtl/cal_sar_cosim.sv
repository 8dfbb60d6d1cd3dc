// cal_sar with one input and one output vector, since vlnggen reorders named ports.
module cal_sar_cosim (
  input  logic [8:0] d_in,
  output logic [9:0] d_out
);

  // d_in  = clk rst_n trim_load trim_in[4:0] cmp, first pin first
  // d_out = chg dis strobe trim[4:0] cal_done amp_hold, first pin first
  cal_sar sar (
    .clk      (d_in[8]),
    .rst_n    (d_in[7]),
    .trim_load(d_in[6]),
    .trim_in  (d_in[5:1]),
    .cmp      (d_in[0]),
    .chg      (d_out[9]),
    .dis      (d_out[8]),
    .strobe   (d_out[7]),
    .trim     (d_out[6:2]),
    .cal_done (d_out[1]),
    .amp_hold (d_out[0])
  );

endmodule
