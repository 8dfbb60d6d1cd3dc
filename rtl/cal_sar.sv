// Successive-approximation trim of the node capacitance against the RC replica.
module cal_sar #(
  parameter int unsigned RESET_CODE = 13,
  parameter int unsigned BIAS_CYCLES = 64,
  parameter int unsigned DIS_CYCLES = 16,
  parameter int unsigned CHG_CYCLES = 65,
  parameter int unsigned HOLD_CYCLES = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_load,
  input  logic [4:0] trim_in,
  input  logic       cmp,
  output logic       chg,
  output logic       dis,
  output logic       strobe,
  output logic [4:0] trim,
  output logic       cal_done,
  output logic       amp_hold
);

  typedef enum logic [2:0] {
    START,
    BIAS,
    DISCHARGE,
    CHARGE,
    DECIDE,
    HOLD
  } state_t;

  state_t     state;
  logic [6:0] count;
  logic [4:0] bit_mask;
  logic [1:0] rst_sync;
  logic       rst_sync_n;
  logic [3:0] hold_count;

  // RESET SYNCHRONISER
  // asserts with rst_n, releases on the second clock edge after it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= '0;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_sync_n = rst_sync[1];

  // AMPLIFIER HOLD
  // high in reset, falls on the HOLD_CYCLES-th edge after the synchronised release, whatever the search does
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      hold_count <= '0;
      amp_hold   <= 1'b1;
    end else if (amp_hold) begin
      hold_count <= hold_count + 4'd1;
      if (hold_count == 4'(HOLD_CYCLES - 1)) amp_hold <= 1'b0;
    end
  end

  // STATE MACHINE
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state    <= START;
      count    <= '0;
      bit_mask <= '0;
      trim     <= 5'(RESET_CODE);
      chg      <= 1'b0;
      dis      <= 1'b1;
      strobe   <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      case (state)
        START: begin
          count <= '0;
          if (trim_load) begin
            trim  <= trim_in;
            state <= HOLD;
          end else begin
            state <= BIAS;
          end
        end

        BIAS: begin
          if (count == 7'(BIAS_CYCLES - 2)) begin
            count    <= '0;
            bit_mask <= 5'b10000;
            trim     <= 5'b10000;
            state    <= DISCHARGE;
          end else begin
            count <= count + 7'd1;
          end
        end

        DISCHARGE: begin
          if (count == 7'(DIS_CYCLES - 1)) begin
            count <= '0;
            dis   <= 1'b0;
            chg   <= 1'b1;
            state <= CHARGE;
          end else begin
            count <= count + 7'd1;
          end
        end

        // chg falls with the strobe, so the replica holds its sampled voltage
        CHARGE: begin
          if (count == 7'(CHG_CYCLES - 1)) begin
            count  <= '0;
            chg    <= 1'b0;
            strobe <= 1'b1;
            state  <= DECIDE;
          end else begin
            count <= count + 7'd1;
          end
        end

        // a replica that crossed is too fast, so its bit stays
        DECIDE: begin
          strobe <= 1'b0;
          dis    <= 1'b1;
          if (bit_mask == 5'b00001) begin
            trim     <= cmp ? trim : (trim & ~bit_mask);
            bit_mask <= '0;
            cal_done <= 1'b1;
            state    <= HOLD;
          end else begin
            trim     <= (cmp ? trim : (trim & ~bit_mask)) | (bit_mask >> 1);
            bit_mask <= bit_mask >> 1;
            state    <= DISCHARGE;
          end
        end

        HOLD: begin
        end

        default: begin
          state <= HOLD;
        end
      endcase
    end
  end

endmodule
