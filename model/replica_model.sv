// Real-number model of the calibration replica and its StrongARM comparator, stepped at a fixed time step.
`timescale 1ns / 1ps

module replica_model #(
  parameter real RU = 9.03e3,
  parameter real CU = 1.100e-12,
  parameter real R_DIS = 200.0,
  parameter real STEP_NS = 1.0,
  parameter real CMP_DELAY_NS = 1.0
) (
  input  logic       chg,
  input  logic       dis,
  input  logic       strobe,
  input  logic [4:0] trim,
  input  real        vdd,
  input  real        r_rep,
  input  real        c_fixed,
  input  real        c_lsb,
  input  real        threshold,
  output real        vrep,
  output logic       cmp
);

  // CELL AT TT
  // two parallel strings of ten RU; 27 CU fixed and bits of 1 to 16 CU
  localparam real R_REP = 10.0 * RU / 2.0;
  localparam real C_FIXED = 27.0 * CU;
  localparam real C_LSB = 1.0 * CU;
  localparam real THRESHOLD = 12.0 / 19.0;

  // TIME CONSTANT
  // tau(code) = R_rep (C_fixed + code C_lsb)
  real c_rep;
  real tau;

  assign c_rep = c_fixed + real'(trim) * c_lsb;
  assign tau = r_rep * c_rep;

  // NODE
  // C_rep dv/dt = chg (vdd - v) / R_rep - dis v / R_dis, exact over a step with the switches held
  real g;
  real v_end;
  real tau_step;

  initial vrep = 0.0;

  always #(STEP_NS) begin
    g = (chg ? 1.0 / r_rep : 0.0) + (dis ? 1.0 / R_DIS : 0.0);
    if (g > 0.0) begin
      v_end = (chg ? vdd / r_rep : 0.0) / g;
      tau_step = c_rep / g;
      vrep = v_end + (vrep - v_end) * $exp(-STEP_NS * 1.0e-9 / tau_step);
    end
  end

  // COMPARATOR
  // decides as the strobe rises, and the SR latch holds until the next strobe; unknown from power-up
  initial cmp = 1'bx;

  always @(posedge strobe) cmp <= #(CMP_DELAY_NS) vrep > threshold * vdd;

endmodule
