// ------------------------------------------------------------------------------------------------
// code_learning.sv
// TDC code widths from the code density
// ------------------------------------------------------------------------------------------------

module code_learning #(
  parameter int SETTLE_CYCLES = 4
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        active,
  input  logic        clear,
  input  logic [2:0]  code,
  output logic        fine_load,
  output logic        fine_offset,
  output logic        done,
  output logic        missed,
  output logic [55:0] corrections
);

  localparam int         WINDOW_CYCLES = 512;
  localparam logic [2:0] IDLE          = 3'd0;
  localparam logic [2:0] SETTLE        = 3'd1;
  localparam logic [2:0] WINDOW        = 3'd2;
  localparam logic [2:0] DRAIN         = 3'd3;
  localparam logic [2:0] SUM           = 3'd4;
  localparam logic [2:0] CORRECT       = 3'd5;

  logic [2:0] phase;
  logic [8:0] count;
  logic [2:0] index;
  logic       window;

  // ==============================================================================================
  // Code counters
  // ==============================================================================================

  // code is registered on the falling edge. It takes one more register on the rising edge, so
  // that the counters have a whole cycle. The sample of cycle k counts when window is high
  // after the rising edge of cycle k.
  logic [2:0] hit_code;
  logic       hit_valid;
  logic [9:0] hits [8];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      hit_code  <= '0;
      hit_valid <= 1'b0;
      for (int c = 0; c < 8; c++) hits[c] <= '0;
    end else begin
      hit_code  <= code;
      hit_valid <= window;
      if (start) begin
        for (int c = 0; c < 8; c++) hits[c] <= '0;
      end else if (hit_valid) begin
        hits[hit_code] <= hits[hit_code] + 10'd1;
      end
    end
  end

  // ==============================================================================================
  // Corrections
  // ==============================================================================================

  // With W = 512 the contract's arithmetic is exact in integers:
  //   B_c    = 2 cum_c + n_c
  //   A_c    = 8 B_c - sum of B_k, which equals 8 B_c - sum of n_k (15 - 2k)
  //   corr_c = 16 c - 56 - floor((A_c + 32) / 64)
  // The first pass over the codes sums B, the second writes each correction.
  logic [9:0]         cumulative;
  logic [9:0]         hits_now;
  logic [10:0]        middle;
  logic [13:0]        middle_sum;
  logic signed [14:0] spread;
  logic signed [8:0]  rounded;
  logic signed [6:0]  correction;
  logic               any_missed;

  assign hits_now   = hits[index];
  assign middle     = {cumulative, 1'b0} + 11'(hits_now);
  assign spread     = $signed({1'b0, middle, 3'd0}) - $signed({1'b0, middle_sum});
  assign rounded    = 9'((spread + 15'sd32) >>> 6);
  assign correction = 7'($signed({3'd0, index, 4'd0}) - 10'sd56 - 10'(rounded));

  // ==============================================================================================
  // Sequence
  // ==============================================================================================

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      count       <= '0;
      index       <= '0;
      window      <= 1'b0;
      fine_load   <= 1'b0;
      fine_offset <= 1'b0;
      done        <= 1'b0;
      missed      <= 1'b0;
      any_missed  <= 1'b0;
      cumulative  <= '0;
      middle_sum  <= '0;
      corrections <= '0;
    end else begin
      fine_load <= 1'b0;
      done      <= 1'b0;

      if (clear || start) begin
        corrections <= '0;
        missed      <= 1'b0;
      end

      // Leaving LEARN early ends the window with no result
      if (phase != IDLE && !active && !start) begin
        phase       <= IDLE;
        window      <= 1'b0;
        fine_offset <= 1'b0;
      end else begin
        case (phase)
          IDLE: if (start) begin
            phase       <= SETTLE;
            count       <= 9'(SETTLE_CYCLES - 1);
            fine_offset <= 1'b1;
            fine_load   <= 1'b1;
          end

          SETTLE: if (count == '0) begin
            phase  <= WINDOW;
            window <= 1'b1;
            count  <= 9'(WINDOW_CYCLES - 1);
          end else begin
            count <= count - 9'd1;
          end

          // The fine code goes back to the normalised one as the window closes.
          WINDOW: if (count == '0) begin
            phase       <= DRAIN;
            window      <= 1'b0;
            fine_offset <= 1'b0;
            fine_load   <= 1'b1;
          end else begin
            count <= count - 9'd1;
          end

          // The last sample reaches its counter at the end of this cycle.
          DRAIN: if (!hit_valid) begin
            phase      <= SUM;
            index      <= '0;
            cumulative <= '0;
            middle_sum <= '0;
            any_missed <= 1'b0;
          end

          SUM: begin
            middle_sum <= middle_sum + 14'(middle);
            cumulative <= cumulative + hits_now;
            any_missed <= any_missed || hits_now == '0;
            index      <= index + 3'd1;
            if (index == 3'd7) begin
              phase      <= CORRECT;
              cumulative <= '0;
            end
          end

          // A code never hit leaves every correction at zero.
          CORRECT: begin
            cumulative <= cumulative + hits_now;
            index      <= index + 3'd1;
            if (!any_missed)
              corrections[7 * index +: 7] <= correction;
            if (index == 3'd7) begin
              phase  <= IDLE;
              done   <= 1'b1;
              missed <= any_missed;
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
