// ------------------------------------------------------------------------------------------------
// loop_filter.sv
// Error cancellation, PI filter and fine code
// ------------------------------------------------------------------------------------------------

module loop_filter #(
  parameter int          KP_Q20            = 94372,   // 0.09
  parameter int          KI_Q20            = 1049,    // 0.001
  parameter int          FEEDFORWARD_DELAY = 4,       // reference cycles from the scaled step
  parameter logic [7:0]  FINE_RESET        = 8'd64,
  parameter logic [11:0] GAIN_RESET        = 12'd800
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic signed [9:0]  d,
  input  logic               d_valid,
  input  logic [2:0]         dither,
  input  logic signed [31:0] q,
  input  logic               tracking,
  input  logic               hold,
  input  logic               gain_load,
  input  logic [11:0]        gain_value,
  input  logic               fine_load,
  input  logic [7:0]         fine_value,
  input  logic [7:0]         fine_fraction,
  input  logic               step_clear,
  input  logic               step_valid,
  input  logic signed [28:0] step,
  input  logic [11:0]        step_gain,
  input  logic               shift_valid,
  input  logic signed [31:0] shift,
  output logic signed [9:0]  e,
  output logic [11:0]        gain,
  output logic [7:0]         fine_code,
  output logic [127:0]       fine
);

  localparam int                 FRACTION       = 16;
  localparam logic signed [47:0] INTEGRATOR_TOP = 48'sd128 <<< FRACTION;

  // ==============================================================================================
  // Error, read on the falling edge
  // ==============================================================================================

  logic signed [31:0] q_sample;
  logic               live;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      q_sample <= '0;
      live     <= 1'b0;
    end else begin
      q_sample <= q;
      live     <= tracking && !hold;
    end
  end

  // 8q in sixteenths of an eighth is q >> 17, rounded. Each dither step delayed the reference
  // edge by an eighth of a code, two sixteenths, which D lost. Ten bits wrap e to +-32 eighths.
  assign e = d + 10'({dither, 1'b0}) - 10'((q_sample + 32'sd65536) >>> 17);

  // ==============================================================================================
  // Feed-forward delay line
  // ==============================================================================================

  logic               step_line_valid [1:FEEDFORWARD_DELAY];
  logic signed [28:0] step_line       [1:FEEDFORWARD_DELAY];
  logic [11:0]        gain_line       [1:FEEDFORWARD_DELAY];
  logic               step_due;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int index = 1; index <= FEEDFORWARD_DELAY; index++) begin
        step_line_valid[index] <= 1'b0;
        step_line[index]       <= '0;
        gain_line[index]       <= '0;
      end
    end else begin
      step_line_valid[1] <= step_valid && !step_clear;
      step_line[1]       <= step;
      gain_line[1]       <= step_gain;
      for (int index = 2; index <= FEEDFORWARD_DELAY; index++) begin
        step_line_valid[index] <= step_line_valid[index-1] && !step_clear;
        step_line[index]       <= step_line[index-1];
        gain_line[index]       <= gain_line[index-1];
      end
    end
  end

  assign step_due = step_line_valid[FEEDFORWARD_DELAY] && !step_clear;

  // ==============================================================================================
  // Gain products and feed-forward, a cycle ahead
  // ==============================================================================================

  // G Kp, G Ki and the feed-forward are registered on the edge that makes them current, so the
  // half cycle from the falling-edge sample to the fine code holds only the products with e.
  localparam int GAIN_KP_BITS = 12 + $clog2(KP_Q20 + 1);
  localparam int GAIN_KI_BITS = 12 + $clog2(KI_Q20 + 1);

  logic [11:0]              gain_next;
  logic [GAIN_KP_BITS-1:0]  gain_kp;
  logic [GAIN_KI_BITS-1:0]  gain_ki;
  logic signed [47:0]       feedforward_next;
  logic signed [47:0]       feedforward_registered;
  logic signed [47:0]       feedforward;

  assign gain_next = gain_load ? gain_value : step_due ? gain_line[FEEDFORWARD_DELAY] : gain;

  // The step is weighted by the mean of the gains before and after it, because the fine step
  // grows with the square of the frequency across the step.
  assign feedforward_next = (48'(step_line[FEEDFORWARD_DELAY-1])
                             * ($signed({36'd0, gain_next})
                                + $signed({36'd0, gain_line[FEEDFORWARD_DELAY-1]}))
                             + 48'sd2048) >>> 12;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gain                   <= GAIN_RESET;
      gain_kp                <= GAIN_KP_BITS'(GAIN_RESET * KP_Q20);
      gain_ki                <= GAIN_KI_BITS'(GAIN_RESET * KI_Q20);
      feedforward_registered <= '0;
    end else begin
      gain                   <= gain_next;
      gain_kp                <= GAIN_KP_BITS'(gain_next * KP_Q20);
      gain_ki                <= GAIN_KI_BITS'(gain_next * KI_Q20);
      feedforward_registered <= feedforward_next;
    end
  end

  assign feedforward = step_due ? feedforward_registered : 48'sd0;

  // ==============================================================================================
  // PI arithmetic
  // ==============================================================================================

  // Products carry e in sixteenths of an eighth, G in eighths and the gains in 2^-20. A
  // shift of 14 leaves fine codes with 16 fractional bits.
  logic signed [9:0]                error_used;
  logic signed [GAIN_KP_BITS+10:0]  proportional_product;
  logic signed [GAIN_KI_BITS+10:0]  integral_product;
  logic signed [47:0]               proportional;
  logic signed [47:0]               integral_step;
  logic signed [47:0]               shift_used;
  logic signed [47:0]               integrator;
  logic signed [47:0]               integrator_next;
  logic signed [47:0]               proportional_held;
  logic signed [47:0]               control;
  logic signed [47:0]               code_rounded;
  logic [7:0]                       code_next;

  // A sample that could not be decoded counts as no error. The loop terms act only while live.
  assign error_used           = d_valid && live ? e : 10'sd0;
  assign proportional_product = error_used * $signed({1'b0, gain_kp});
  assign integral_product     = error_used * $signed({1'b0, gain_ki});
  assign proportional         = (48'(proportional_product) + 48'sd8192) >>> 14;
  assign integral_step        = (48'(integral_product) + 48'sd8192) >>> 14;
  assign shift_used           = shift_valid ? 48'(shift) : 48'sd0;

  // Positive e means a late divider edge. Both terms lower the code to raise the frequency.
  always_comb begin
    logic signed [47:0] sum;
    sum = integrator - integral_step - feedforward + shift_used;
    if (sum < 0)
      integrator_next = '0;
    else if (sum > INTEGRATOR_TOP)
      integrator_next = INTEGRATOR_TOP;
    else
      integrator_next = sum;
  end

  // Outside tracking the last proportional term stays in the code. A step applied during hold
  // or a restart moves the code by the step alone.
  assign control      = integrator_next - (live ? proportional : proportional_held);
  assign code_rounded = (control + (48'sd1 <<< (FRACTION - 1))) >>> FRACTION;
  assign code_next    = code_rounded < 0   ? 8'd0
                      : code_rounded > 128 ? 8'd128
                      : 8'(code_rounded);

  // ==============================================================================================
  // Integrator and fine code
  // ==============================================================================================

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator        <= 48'(FINE_RESET) <<< FRACTION;
      proportional_held <= '0;
      fine_code         <= FINE_RESET;
    end else if (fine_load) begin
      integrator        <= (48'(fine_value) <<< FRACTION) | (48'(fine_fraction) <<< (FRACTION - 8));
      proportional_held <= '0;
      fine_code         <= fine_value;
    end else if (live || step_due || shift_valid) begin
      integrator <= integrator_next;
      fine_code  <= code_next;
      if (live)
        proportional_held <= proportional;
    end
  end

  // The thermometer array is registered with the code. A decode after the register would let
  // unequal wire delays show intermediate codes to the DCO at every carry of the code.
  function automatic logic [127:0] thermometer(input logic [7:0] code);
    for (int index = 0; index < 128; index++) thermometer[index] = 8'(index) < code;
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      fine <= thermometer(FINE_RESET);
    else if (fine_load)
      fine <= thermometer(fine_value);
    else if (live || step_due || shift_valid)
      fine <= thermometer(code_next);
  end

endmodule
