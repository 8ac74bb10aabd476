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
  output logic [11:0]        scaled_gain
);

  localparam logic [11:0] GAIN_TOP = 12'd4095;

  // N in 4.8 fixed point is exact to 0.04% of the ratio, well inside the gain tolerance.
  logic [11:0] word_calibrated;
  logic [35:0] numerator;
  logic [23:0] denominator;
  logic        dividing;
  logic        divide_done;
  logic        divide_overflow;
  logic [14:0] divide_result;
  logic        dropped;

  assign numerator   = 36'(gain) * 36'(word_calibrated) * 36'(word_calibrated);
  assign denominator = 24'(ratio_new) * 24'(ratio_new);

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

  quotient #(
    .NUMERATOR_WIDTH   (36),
    .DENOMINATOR_WIDTH (24),
    .QUOTIENT_WIDTH    (15),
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
  assign scaled_gain  = divide_overflow || divide_result > 15'(GAIN_TOP) ? GAIN_TOP
                      : 12'(divide_result);

endmodule
