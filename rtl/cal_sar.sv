// Successive-approximation search of the bank code, run once after reset and then frozen.
module cal_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,        // high: the ramp passed the reference, so C is too small
  output logic [5:0] code,
  output logic       preset,
  output logic       window,
  output logic       chop,
  output logic       strobe_en,
  output logic       done
);

  typedef enum logic [1:0] {PRESET, INTEGRATE, COMPARE, FROZEN} phase_t;

  localparam logic [5:0] RESET_CODE = 6'b100000;

  logic [1:0] rst_sync;
  logic       run_n;
  phase_t     phase;
  logic [2:0] bit_index;

  // RESET RELEASE
  // rst_n may rise at any time, so it is synchronised. The two cycles that this
  // takes are the start-up preset cycles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign run_n = rst_sync[1];

  // SEARCH
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase     <= PRESET;
      bit_index <= 3'd5;
      code      <= RESET_CODE;
      preset    <= 1'b1;
      window    <= 1'b0;
      strobe_en <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (phase)
        PRESET: begin
          preset    <= 1'b0;
          window    <= 1'b1;
          strobe_en <= 1'b1;
          phase     <= INTEGRATE;
        end

        INTEGRATE: begin
          window    <= 1'b0;
          strobe_en <= 1'b0;
          phase     <= COMPARE;
        end

        COMPARE: begin
          preset <= 1'b1;
          if (!cmp) code[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            done  <= 1'b1;
            phase <= FROZEN;
          end else begin
            code[bit_index - 3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
            phase     <= PRESET;
          end
        end

        FROZEN: ;
      endcase
    end
  end

  // MID-WINDOW CHOP
  // Swaps the step and the replica outputs on the falling edge inside the window,
  // so the transconductor's offset integrates up and then down.
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) chop <= 1'b0;
    else        chop <= window;
  end

endmodule
