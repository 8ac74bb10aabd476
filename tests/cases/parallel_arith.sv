// ------------------------------------------------------------------------------------------------
// parallel_arith.sv
// Gain scaling and calibration with parallel products, as reference
// ------------------------------------------------------------------------------------------------

// The three modules are the gain scaling, calibration and divider of the loop logic before its
// products moved onto the shared shift-add unit, renamed, with the calibration's position
// registered as in the logic, the scaling's operands cut to their top bits as in the logic, the
// scaling's quotient widened to 18 bits so that its division takes the logic's 7 cycles, and
// otherwise unchanged.

module gain_scale_parallel (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               rebase,
  input  logic [11:0]        ratio_reference,
  input  logic [11:0]        gain,
  input  logic               step_valid,
  input  logic signed [28:0] step,
  input  logic [11:0]        ratio_new,
  output logic               busy,
  output logic               scaled_valid,
  output logic signed [28:0] scaled_step,
  output logic [11:0]        scaled_gain
);

  localparam logic [11:0] GAIN_TOP = 12'd4095;

  // N in 4.8 fixed point is exact to 0.04% of the ratio, well inside the gain tolerance.
  logic [11:0] word_calibrated;
  logic [23:0] numerator;
  logic [11:0] denominator;
  logic        dividing;
  logic        divide_done;
  logic        divide_overflow;
  logic [17:0] divide_result;
  logic        dropped;

  logic [35:0] numerator_full;
  logic [23:0] denominator_full;

  assign numerator_full   = 36'(gain) * 36'(word_calibrated) * 36'(word_calibrated);
  assign denominator_full = 24'(ratio_new) * 24'(ratio_new);
  assign numerator        = numerator_full[35:12];
  assign denominator      = denominator_full[23:12];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      word_calibrated <= 12'hA00;
      scaled_step     <= '0;
    end else if (rebase) begin
      word_calibrated <= ratio_reference;
    end else if (step_valid) begin
      scaled_step <= step;
    end
  end

  // ==============================================================================================
  // Division, three quotient bits a cycle
  // ==============================================================================================

  quotient_parallel #(
    .NUMERATOR_WIDTH   (24),
    .DENOMINATOR_WIDTH (12),
    .QUOTIENT_WIDTH    (18),
    .STEPS_PER_CYCLE   (3)
  ) ratio (
    .clk         (ref_clk),
    .rst_n       (rst_n),
    .start       (step_valid && !rebase),
    .numerator   (numerator),
    .denominator (denominator),
    .busy        (dividing),
    .done        (divide_done),
    .overflow    (divide_overflow),
    .result      (divide_result)
  );

  // A rebase drops a step still in the divider, because the codes were set for the new word.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      dropped <= 1'b0;
    else if (rebase)
      dropped <= dividing || step_valid;
    else if (divide_done || step_valid)
      dropped <= 1'b0;
  end

  assign busy         = step_valid || dividing;
  assign scaled_valid = divide_done && !dropped && !rebase;
  assign scaled_gain  = divide_overflow || divide_result > 18'(GAIN_TOP) ? GAIN_TOP
                      : 12'(divide_result);

endmodule

module calibration_parallel #(
  parameter int         SETTLE_CYCLES = 6,
  parameter logic [7:0] SEARCH_FINE   = 8'd64,
  parameter logic [7:0] LOW_FINE      = 8'd32,
  parameter logic [7:0] HIGH_FINE     = 8'd96,
  parameter logic [4:0] BAND_FALLBACK = 5'd31
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [16:0]        target,
  input  logic [4:0]         band_limit,
  input  logic signed [9:0]  d,
  input  logic [2:0]         dither,
  input  logic [7:0]         rise_gray,
  input  logic [7:0]         fall_gray,
  output logic               normalising,
  output logic               done,
  output logic               failed,
  output logic               band_load,
  output logic [4:0]         band_value,
  output logic               fine_load,
  output logic [7:0]         fine_value,
  output logic [7:0]         fine_fraction,
  output logic               gain_load,
  output logic [11:0]        gain_value,
  output logic               band_step_valid,
  output logic [29:0]        band_step
);

  localparam int          WINDOW   = 64;
  localparam logic [11:0] GAIN_MIN = 12'd400;     // G = 50 in Q9.3
  localparam logic [11:0] GAIN_MAX = 12'd4088;    // G = 511

  // ==============================================================================================
  // Period count in sixteenths of an eighth
  // ==============================================================================================

  // With the ratio held at 8 the time since the last divider edge is -D modulo 8 periods, and the
  // divider cycle count supplies the rest. Within a period of a divider edge the rising-edge copy
  // may be changing. The falling-edge copy is read, plus one after the edge.
  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int index = 6; index >= 0; index--) binary[index] = binary[index+1] ^ gray[index];
    return binary;
  endfunction

  logic [7:0]  rise_sample;
  logic [7:0]  fall_sample;
  logic [7:0]  rise_held;
  logic [7:0]  fall_held;
  logic [9:0]  since_edge;
  logic [2:0]  dither_held;
  logic [7:0]  cycles;
  logic [17:0] position;

  // d is valid from the falling edge. It is registered with the copies it pairs with, and the
  // position a cycle later, because the half cycle holds neither the position nor the compare.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_sample <= '0;
      fall_sample <= '0;
      rise_held   <= '0;
      fall_held   <= '0;
      since_edge  <= '0;
      dither_held <= '0;
      position    <= '0;
    end else begin
      rise_sample <= rise_gray;
      fall_sample <= fall_gray;
      rise_held   <= rise_sample;
      fall_held   <= fall_sample;
      since_edge  <= 10'(-d);
      dither_held <= dither;
      // The dither delayed the reference edge by two sixteenths a step, which is taken off after
      // the choice of count copy, because that choice depends on where the delayed edge fell.
      position    <= {cycles, since_edge} - 18'({dither_held, 1'b0});
    end
  end

  assign cycles = since_edge < 10'd192 ? gray_to_binary(fall_held) + 8'd1
                : since_edge >= 10'd896 ? gray_to_binary(fall_held)
                : gray_to_binary(rise_held);


  // ==============================================================================================
  // Sequence
  // ==============================================================================================

  typedef enum logic [2:0] {
    IDLE,
    TRIAL,
    SETTLE,
    COUNT,
    DIVIDE,
    PRESET,
    FINISH
  } phase_t;

  phase_t      phase;
  logic [2:0]  bit_index;
  logic [4:0]  search_result;
  logic [4:0]  trial_band;
  logic [6:0]  count;
  logic [17:0] position_start;
  logic [17:0] measured;
  logic        second_point;

  logic [4:0]  best_band;
  logic [17:0] best_error;
  logic        above_seen;
  logic [4:0]  above_band;
  logic [17:0] above_count;
  logic        below_seen;
  logic [4:0]  below_band;
  logic [17:0] below_count;
  logic [17:0] low_count;
  logic [17:0] high_count;

  logic [17:0] count_error;
  logic [17:0] span;
  logic        divide_start;
  logic        divide_done;
  logic        divide_overflow;
  logic [13:0] divide_result;
  logic signed [35:0] preset;

  assign measured    = position - position_start;
  assign count_error = measured >= 18'(target) ? measured - 18'(target) : 18'(target) - measured;
  assign span        = low_count - high_count;

  /* verilator lint_off PINCONNECTEMPTY */
  quotient_parallel #(
    .NUMERATOR_WIDTH   (23),
    .DENOMINATOR_WIDTH (18),
    .QUOTIENT_WIDTH    (14),
    .STEPS_PER_CYCLE   (1)
  ) gain_divide (
    .clk         (ref_clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (23'd4194304),
    .denominator (span),
    .busy        (),
    .done        (divide_done),
    .overflow    (divide_overflow),
    .result      (divide_result)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // Fine code in 1/256 at the target: LOW_FINE + (count at LOW_FINE - target) G / 8192, with G
  // in eighths
  assign preset = $signed(36'(LOW_FINE) <<< 8)
                + (((36'($signed({1'b0, low_count})) - 36'($signed({1'b0, target})))
                    * 36'($signed({1'b0, gain_value}))) >>> 8);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= IDLE;
      normalising     <= 1'b0;
      done            <= 1'b0;
      failed          <= 1'b0;
      band_load       <= 1'b0;
      band_value      <= BAND_FALLBACK;
      fine_load       <= 1'b0;
      fine_value      <= SEARCH_FINE;
      fine_fraction   <= '0;
      gain_load       <= 1'b0;
      gain_value      <= '0;
      band_step_valid <= 1'b0;
      band_step       <= '0;
      bit_index       <= '0;
      search_result   <= '0;
      trial_band      <= '0;
      count           <= '0;
      position_start  <= '0;
      second_point    <= 1'b0;
      best_band       <= BAND_FALLBACK;
      best_error      <= '1;
      above_seen      <= 1'b0;
      above_band      <= '0;
      above_count     <= '0;
      below_seen      <= 1'b0;
      below_band      <= '0;
      below_count     <= '0;
      low_count       <= '0;
      high_count      <= '0;
      divide_start    <= 1'b0;
    end else begin
      done         <= 1'b0;
      band_load    <= 1'b0;
      fine_load    <= 1'b0;
      gain_load    <= 1'b0;
      divide_start <= 1'b0;

      case (phase)
        IDLE: if (start) begin
          phase           <= TRIAL;
          normalising     <= 1'b0;
          failed          <= 1'b0;
          band_step_valid <= 1'b0;
          bit_index       <= 3'd4;
          search_result   <= '0;
          best_band       <= BAND_FALLBACK;
          best_error      <= '1;
          above_seen      <= 1'b0;
          below_seen      <= 1'b0;
        end

        // Successive approximation from band 16 towards the slowest band that is still fast
        // enough. Bands faster than the limit are passed over as fast enough, unmeasured.
        TRIAL: begin
          logic [4:0] candidate;
          candidate = search_result | (5'd1 << bit_index);
          if (candidate < band_limit) begin
            search_result <= candidate;
            if (bit_index == 3'd0)
              phase <= PRESET;
            else
              bit_index <= bit_index - 3'd1;
          end else begin
            trial_band    <= candidate;
            band_load     <= 1'b1;
            band_value    <= candidate;
            fine_load     <= 1'b1;
            fine_value    <= SEARCH_FINE;
            fine_fraction <= '0;
            count         <= 7'(SETTLE_CYCLES - 1);
            phase         <= SETTLE;
          end
        end

        SETTLE: if (count == '0) begin
          position_start <= position;
          count          <= 7'(WINDOW - 1);
          phase          <= COUNT;
        end else begin
          count <= count - 7'd1;
        end

        COUNT: if (count != '0) begin
          count <= count - 7'd1;
        end else if (!normalising) begin
          if (count_error < best_error) begin
            best_band  <= trial_band;
            best_error <= count_error;
          end
          if (measured >= 18'(target)) begin
            search_result <= trial_band;
            above_seen    <= 1'b1;
            above_band    <= trial_band;
            above_count   <= measured;
          end else if (!below_seen || measured > below_count) begin
            below_seen  <= 1'b1;
            below_band  <= trial_band;
            below_count <= measured;
          end
          // Band 0 is never a candidate of the search. It is measured last when band 1 is
          // still too slow. The target can then lie between band 0's fine 0 and its fine 64.
          if (bit_index == 3'd0 && trial_band == 5'd1 && band_limit == '0
              && measured < 18'(target)) begin
            trial_band    <= '0;
            band_load     <= 1'b1;
            band_value    <= '0;
            fine_load     <= 1'b1;
            fine_value    <= SEARCH_FINE;
            fine_fraction <= '0;
            count         <= 7'(SETTLE_CYCLES - 1);
            phase         <= SETTLE;
          end else if (bit_index == 3'd0) begin
            phase <= PRESET;
          end else begin
            bit_index <= bit_index - 3'd1;
            phase     <= TRIAL;
          end
        end else if (!second_point) begin
          low_count     <= measured;
          second_point  <= 1'b1;
          fine_load     <= 1'b1;
          fine_value    <= HIGH_FINE;
          fine_fraction <= '0;
          count         <= 7'(SETTLE_CYCLES - 1);
          phase         <= SETTLE;
        end else begin
          high_count   <= measured;
          divide_start <= 1'b1;
          phase        <= DIVIDE;
        end

        // Normalisation at the chosen band
        PRESET: begin
          normalising   <= 1'b1;
          second_point  <= 1'b0;
          trial_band    <= best_band;
          band_load     <= 1'b1;
          band_value    <= best_band;
          fine_load     <= 1'b1;
          fine_value    <= LOW_FINE;
          fine_fraction <= '0;
          count         <= 7'(SETTLE_CYCLES - 1);
          phase         <= SETTLE;
        end

        // G in Q9.3 is 64 codes * 8192 * 8 / span = 2^22 / span
        DIVIDE: if (divide_done) begin
          gain_value <= divide_result > 14'(GAIN_MAX) ? GAIN_MAX : 12'(divide_result);
          failed     <= divide_overflow || low_count <= high_count
                     || divide_result < 14'(GAIN_MIN) || divide_result > 14'(GAIN_MAX);
          phase      <= FINISH;
        end

        FINISH: begin
          normalising <= 1'b0;
          done        <= 1'b1;
          phase       <= IDLE;
          band_load   <= 1'b1;
          fine_load   <= 1'b1;
          if (failed || preset < 0 || preset > 36'sd32768) begin
            failed        <= 1'b1;
            band_value    <= BAND_FALLBACK;
            fine_value    <= SEARCH_FINE;
            fine_fraction <= '0;
          end else begin
            band_value      <= best_band;
            fine_value      <= preset[15:8];
            fine_fraction   <= preset[7:0];
            gain_load       <= 1'b1;
            band_step_valid <= above_seen && below_seen && below_band == above_band + 5'd1;
            band_step       <= 30'(above_count - below_count) * 30'(gain_value);
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule

module quotient_parallel #(
  parameter int NUMERATOR_WIDTH   = 24,
  parameter int DENOMINATOR_WIDTH = 18,
  parameter int QUOTIENT_WIDTH    = 14,
  parameter int STEPS_PER_CYCLE   = 1
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         start,
  input  logic [NUMERATOR_WIDTH-1:0]   numerator,
  input  logic [DENOMINATOR_WIDTH-1:0] denominator,
  output logic                         busy,
  output logic                         done,
  output logic                         overflow,
  output logic [QUOTIENT_WIDTH-1:0]    result
);

  localparam int CYCLES      = (QUOTIENT_WIDTH + STEPS_PER_CYCLE - 1) / STEPS_PER_CYCLE;
  localparam int COUNT_WIDTH = $clog2(CYCLES + 1);
  localparam int HIGH_WIDTH  = NUMERATOR_WIDTH - QUOTIENT_WIDTH;

  logic [DENOMINATOR_WIDTH:0]   remainder;
  logic [DENOMINATOR_WIDTH-1:0] divisor;
  logic [QUOTIENT_WIDTH-1:0]    low_bits;
  logic [COUNT_WIDTH-1:0]       count;

  // The quotient fits only when the numerator's upper bits lie below the divisor, and then the
  // division starts from those bits, so QUOTIENT_WIDTH steps suffice.
  logic [HIGH_WIDTH-1:0] numerator_high;
  logic                  too_large;

  assign numerator_high = numerator[NUMERATOR_WIDTH-1:QUOTIENT_WIDTH];
  assign too_large      = (DENOMINATOR_WIDTH + 1)'(numerator_high) >= {1'b0, denominator};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      low_bits  <= '0;
      result    <= '0;
      count     <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      overflow  <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        remainder <= (DENOMINATOR_WIDTH + 1)'(numerator_high);
        divisor   <= denominator;
        low_bits  <= numerator[QUOTIENT_WIDTH-1:0];
        result    <= '0;
        overflow  <= too_large;
        count     <= COUNT_WIDTH'(CYCLES);
        busy      <= 1'b1;
      end else if (busy) begin
        logic [DENOMINATOR_WIDTH:0]   partial;
        logic [QUOTIENT_WIDTH-1:0]    bits;
        logic [QUOTIENT_WIDTH-1:0]    answer;

        partial = remainder;
        bits    = low_bits;
        answer  = result;
        for (int step = 0; step < STEPS_PER_CYCLE; step++) begin
          partial = {partial[DENOMINATOR_WIDTH-1:0], bits[QUOTIENT_WIDTH-1]};
          bits    = bits << 1;
          answer  = answer << 1;
          if (partial >= {1'b0, divisor}) begin
            partial   = partial - {1'b0, divisor};
            answer[0] = 1'b1;
          end
        end
        remainder <= partial;
        low_bits  <= bits;
        result    <= answer;
        count     <= count - 1'b1;
        if (count == COUNT_WIDTH'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
