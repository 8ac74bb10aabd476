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
  output logic [4:0]  fine_offset,
  output logic        done,
  output logic        missed,
  output logic        bank,
  output logic [55:0] corrections
);

  localparam int         WINDOW_CYCLES = 384;
  localparam logic [8:0] EVEN_COUNT    = 9'(WINDOW_CYCLES / 8);
  localparam logic [4:0] HALF0_CODES   = 5'd16;
  localparam logic [4:0] HALF1_CODES   = 5'd24;

  localparam logic [3:0] IDLE          = 4'd0;
  localparam logic [3:0] SETTLE        = 4'd1;
  localparam logic [3:0] WINDOW        = 4'd2;
  localparam logic [3:0] DRAIN         = 4'd3;
  localparam logic [3:0] SPREAD        = 4'd4;
  localparam logic [3:0] CHOOSE        = 4'd5;
  localparam logic [3:0] SUM           = 4'd6;
  localparam logic [3:0] SCALE         = 4'd7;
  localparam logic [3:0] DIVIDE        = 4'd8;
  localparam logic [3:0] CORRECT       = 4'd9;

  logic [3:0] phase;
  logic [8:0] count;
  logic [2:0] index;
  logic       window;
  logic       half;

  // ==============================================================================================
  // Code counters
  // ==============================================================================================

  // code is registered on the falling edge. It takes one more register on the rising edge, so
  // that the counters have a whole cycle. The sample of cycle k counts when window is high
  // after the rising edge of cycle k. Bank 0 counts half 0 and bank 1 half 1.
  logic [2:0] hit_code;
  logic       hit_bank;
  logic       hit_valid;
  logic [8:0] hits [16];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      hit_code  <= '0;
      hit_bank  <= 1'b0;
      hit_valid <= 1'b0;
      for (int c = 0; c < 16; c++) hits[c] <= '0;
    end else begin
      hit_code  <= code;
      hit_bank  <= half;
      hit_valid <= window;
      if (start) begin
        for (int c = 0; c < 16; c++) hits[c] <= '0;
      end else if (hit_valid) begin
        hits[{hit_bank, hit_code}] <= hits[{hit_bank, hit_code}] + 9'd1;
      end
    end
  end

  // ==============================================================================================
  // Bank choice
  // ==============================================================================================

  // Each bank's spread is the largest distance of a count from W/8, and the smaller spread wins
  logic [8:0] hits0;
  logic [8:0] hits1;
  logic [8:0] distance0;
  logic [8:0] distance1;
  logic [8:0] spread0;
  logic [8:0] spread1;

  assign hits0     = hits[{1'b0, index}];
  assign hits1     = hits[{1'b1, index}];
  assign distance0 = hits0 >= EVEN_COUNT ? hits0 - EVEN_COUNT : EVEN_COUNT - hits0;
  assign distance1 = hits1 >= EVEN_COUNT ? hits1 - EVEN_COUNT : EVEN_COUNT - hits1;

  // ==============================================================================================
  // Corrections
  // ==============================================================================================

  // With W = 384 the arithmetic is exact in integers:
  //   B_c    = 2 cum_c + n_c
  //   A_c    = 8 B_c - sum of B_k, which equals 8 B_c - sum of n_k (15 - 2k)
  //   corr_c = 16 c - 56 - floor(floor((A_c + 24) / 16) / 3)
  // A_c lies within +-4992, so A_c + 6168 is positive and its shift by 4 is the inner floor plus
  // 384. A multiply by 683 and a shift by 11 divide 0 to 2047 by 3 exactly, and 384 / 3 = 128
  // comes off as the constant 72 = 128 - 56.
  logic [8:0]         hits_now;
  logic [8:0]         cumulative;
  logic [9:0]         middle;
  logic [12:0]        middle_sum;
  logic signed [14:0] weighted;
  logic [9:0]         lifted;
  logic [9:0]         scaled;
  logic [19:0]        tripled;
  logic [8:0]         quotient;
  logic [8:0]         third;
  logic [6:0]         correction;
  logic               any_missed;

  assign hits_now   = hits[{bank, index}];
  assign middle     = {cumulative, 1'b0} + 10'(hits_now);
  assign weighted   = $signed({2'b0, middle, 3'd0}) - $signed({2'b0, middle_sum});
  assign lifted     = 10'((weighted + 15'sd6168) >>> 4);
  assign tripled    = ({10'd0, scaled} << 9) + ({10'd0, scaled} << 7) + ({10'd0, scaled} << 5)
                    + ({10'd0, scaled} << 3) + ({10'd0, scaled} << 1) + {10'd0, scaled};
  assign quotient   = 9'(tripled >> 11);
  assign correction = 7'({3'd0, index, 4'd0} + 10'd72 - {1'b0, third});

  // ==============================================================================================
  // Sequence
  // ==============================================================================================

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      count       <= '0;
      index       <= '0;
      window      <= 1'b0;
      half        <= 1'b0;
      fine_load   <= 1'b0;
      fine_offset <= '0;
      done        <= 1'b0;
      missed      <= 1'b0;
      bank        <= 1'b0;
      any_missed  <= 1'b0;
      spread0     <= '0;
      spread1     <= '0;
      cumulative  <= '0;
      middle_sum  <= '0;
      scaled      <= '0;
      third       <= '0;
      corrections <= '0;
    end else begin
      fine_load <= 1'b0;
      done      <= 1'b0;

      if (clear || start) begin
        corrections <= '0;
        missed      <= 1'b0;
        bank        <= 1'b0;
      end

      // Leaving LEARN early ends the window with no result
      if (phase != IDLE && !active && !start) begin
        phase       <= IDLE;
        window      <= 1'b0;
        fine_offset <= '0;
      end else begin
        case (phase)
          IDLE: if (start) begin
            phase       <= SETTLE;
            half        <= 1'b0;
            count       <= 9'(SETTLE_CYCLES - 1);
            fine_offset <= HALF0_CODES;
            fine_load   <= 1'b1;
          end

          SETTLE: if (count == '0) begin
            phase  <= WINDOW;
            window <= 1'b1;
            count  <= 9'(WINDOW_CYCLES - 1);
          end else begin
            count <= count - 9'd1;
          end

          // Half 0 hands over to half 1 and its own settle, and half 1 loads the normalised
          // code again as it closes.
          WINDOW: if (count == '0) begin
            window    <= 1'b0;
            fine_load <= 1'b1;
            if (!half) begin
              phase       <= SETTLE;
              half        <= 1'b1;
              count       <= 9'(SETTLE_CYCLES - 1);
              fine_offset <= HALF1_CODES;
            end else begin
              phase       <= DRAIN;
              fine_offset <= '0;
            end
          end else begin
            count <= count - 9'd1;
          end

          // The last sample reaches its counter at the end of this cycle.
          DRAIN: if (!hit_valid) begin
            phase   <= SPREAD;
            index   <= '0;
            spread0 <= '0;
            spread1 <= '0;
          end

          SPREAD: begin
            if (distance0 > spread0) spread0 <= distance0;
            if (distance1 > spread1) spread1 <= distance1;
            index <= index + 3'd1;
            if (index == 3'd7) phase <= CHOOSE;
          end

          CHOOSE: begin
            phase      <= SUM;
            bank       <= spread1 < spread0;
            index      <= '0;
            cumulative <= '0;
            middle_sum <= '0;
            any_missed <= 1'b0;
          end

          SUM: begin
            middle_sum <= middle_sum + 13'(middle);
            cumulative <= cumulative + hits_now;
            any_missed <= any_missed || hits_now == '0;
            index      <= index + 3'd1;
            if (index == 3'd7) begin
              phase      <= SCALE;
              cumulative <= '0;
            end
          end

          // Each correction takes three cycles, one register after the weighted sum and one
          // after the multiply, to keep the divide by 3 off a single cycle.
          SCALE: begin
            phase      <= DIVIDE;
            scaled     <= lifted;
            cumulative <= cumulative + hits_now;
          end

          DIVIDE: begin
            phase <= CORRECT;
            third <= quotient;
          end

          // A code never hit leaves every correction at zero.
          CORRECT: begin
            index <= index + 3'd1;
            phase <= SCALE;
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
