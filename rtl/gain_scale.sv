// ------------------------------------------------------------------------------------------------
// gain_scale.sv
// Gain factor scaled by (N_cal/N)^2 for each word step
// ------------------------------------------------------------------------------------------------

module gain_scale (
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
  output logic [11:0]        scaled_gain,
  output logic               product_start,
  output logic signed [24:0] product_multiplicand,
  output logic [11:0]        product_multiplier,
  output logic               product_hold,
  input  logic               product_free,
  input  logic               product_done,
  input  logic [35:0]        product_result
);

  localparam logic [11:0] GAIN_TOP = 12'd4095;

  // N in 4.8 fixed point is exact to 0.04% of the ratio, well inside the gain tolerance.
  logic [11:0] word_calibrated;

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
  // Numerator G N_cal^2, kept ahead of the steps
  // ==============================================================================================

  // The numerator is taken again whenever the gain or N_cal differs from the pair it was made
  // from. The gain can change without a rebase (a calibration result loads on the cycle its
  // rebase ends), and the comparison catches that as well. A launch waits while the numerator
  // is not current, except during a rebase, which launches no step. Each pass waits for a free
  // unit, and G N_cal waits in the numerator between the passes.
  typedef enum logic [1:0] {
    NUMERATOR_IDLE,
    NUMERATOR_GAIN,
    NUMERATOR_HELD,
    NUMERATOR_WORD
  } numerator_pass_t;

  numerator_pass_t numerator_pass;
  logic [23:0]     numerator;
  logic [11:0]     numerator_gain;
  logic [11:0]     numerator_word;
  logic            current;
  logic            numerator_start;
  logic            numerator_second;

  logic            step_start;
  logic [2:0]      squaring;
  logic            in_flight;
  logic            dropped;
  logic            dividing;
  logic            divide_done;
  logic            divide_overflow;
  logic [11:0]     divide_result;

  assign current          = numerator_pass == NUMERATOR_IDLE && numerator_gain == gain
                         && numerator_word == word_calibrated;
  assign step_start       = step_valid && !rebase;
  assign in_flight        = |squaring || dividing;
  assign numerator_start  = !current && numerator_pass == NUMERATOR_IDLE && !step_start
                         && (!in_flight || dropped) && product_free;
  assign numerator_second = numerator_pass == NUMERATOR_HELD && !step_start && product_free;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      numerator_pass <= NUMERATOR_IDLE;
      numerator      <= '0;
      numerator_gain <= '0;
      numerator_word <= '0;
    end else if (numerator_start) begin
      numerator_pass <= NUMERATOR_GAIN;
      numerator_gain <= gain;
      numerator_word <= word_calibrated;
    end else if (numerator_second) begin
      numerator_pass <= NUMERATOR_WORD;
    end else if (product_done && numerator_pass == NUMERATOR_GAIN) begin
      numerator_pass <= NUMERATOR_HELD;
      numerator      <= product_result[23:0];
    end else if (product_done && numerator_pass == NUMERATOR_WORD) begin
      numerator_pass <= NUMERATOR_IDLE;
      numerator      <= product_result[35:12];
    end
  end

  // ==============================================================================================
  // N^2 then division, within the scaling latency
  // ==============================================================================================

  // N^2 takes three cycles on the product unit at four bits a cycle, and the division four more
  // at three quotient bits a cycle, its first steps on the cycle the square arrives. Twelve
  // quotient bits suffice, because a quotient of 4096 or more saturates. Both operands drop
  // their low 12 bits, which leaves N^2 (at least 81 in 8.16) 10.3 significant bits and the
  // quotient within 0.08% of the exact one. Four steps a cycle missed setup at the slow corner
  // once the layout grew, so three are taken and the feed-forward line is one cycle shorter.
  // The numerator is loaded with the step, and the product unit takes no calibration job while
  // the division reads the square from it.
  assign product_start        = step_start || numerator_start || numerator_second;
  assign product_multiplicand = step_start      ? 25'(ratio_new)
                              : numerator_start ? 25'(word_calibrated)
                              :                   25'(numerator);
  assign product_multiplier   = step_start      ? ratio_new
                              : numerator_start ? gain
                              :                   numerator_word;
  assign product_hold         = squaring[2] || dividing;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      squaring <= '0;
    else
      squaring <= {squaring[1:0], step_start};
  end

  quotient #(
    .NUMERATOR_WIDTH   (24),
    .DENOMINATOR_WIDTH (12),
    .QUOTIENT_WIDTH    (12),
    .STEPS_PER_CYCLE   (3),
    .PRELOADED         (1'b1)
  ) ratio (
    .clk         (ref_clk),
    .rst_n       (rst_n),
    .load        (step_start),
    .start       (squaring[2]),
    .numerator   (numerator),
    .denominator (product_result[23:12]),
    .busy        (dividing),
    .done        (divide_done),
    .overflow    (divide_overflow),
    .result      (divide_result)
  );

  // A rebase drops a step still on its way, because the codes were set for the new word.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      dropped <= 1'b0;
    else if (rebase)
      dropped <= in_flight || step_valid;
    else if (divide_done || step_valid)
      dropped <= 1'b0;
  end

  assign busy         = step_valid || in_flight || (!current && !rebase);
  assign scaled_valid = divide_done && !dropped && !rebase;
  assign scaled_gain  = divide_overflow ? GAIN_TOP : divide_result;

endmodule
