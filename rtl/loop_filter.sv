// ------------------------------------------------------------------------------------------------
// loop_filter.sv
// Error cancellation, PI filter and fine code
// ------------------------------------------------------------------------------------------------

module loop_filter #(
  parameter int          KP_Q20            = 94372,   // 0.09
  parameter int          KI_Q20            = 1049,    // 0.001
  parameter int          FEEDFORWARD_DELAY = 11,      // reference cycles from the word launch
  parameter logic [6:0]  FINE_RESET        = 7'd64
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic signed [9:0]  d,
  input  logic               d_valid,
  input  logic signed [31:0] q,
  input  logic               tracking,
  input  logic               hold,
  input  logic [11:0]        gain,
  input  logic               fine_load,
  input  logic [6:0]         fine_value,
  input  logic [7:0]         fine_fraction,
  input  logic               step_valid,
  input  logic signed [28:0] step,
  output logic signed [9:0]  e,
  output logic [6:0]         fine_code,
  output logic [127:0]       fine
);

  localparam int FRACTION = 16;
  localparam logic signed [47:0] INTEGRATOR_TOP = 48'sd127 <<< FRACTION;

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

  // 8q in sixteenths of an eighth is q >> 17, rounded. Ten bits wrap e to +-32 eighths.
  assign e = d - 10'((q_sample + 32'sd65536) >>> 17);

  // ==============================================================================================
  // Feed-forward delay line
  // ==============================================================================================

  logic               step_line_valid [1:FEEDFORWARD_DELAY];
  logic signed [28:0] step_line       [1:FEEDFORWARD_DELAY];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int index = 1; index <= FEEDFORWARD_DELAY; index++) begin
        step_line_valid[index] <= 1'b0;
        step_line[index]       <= '0;
      end
    end else begin
      step_line_valid[1] <= step_valid;
      step_line[1]       <= step;
      for (int index = 2; index <= FEEDFORWARD_DELAY; index++) begin
        step_line_valid[index] <= step_line_valid[index-1];
        step_line[index]       <= step_line[index-1];
      end
    end
  end

  // ==============================================================================================
  // PI arithmetic
  // ==============================================================================================

  // Products carry e in sixteenths of an eighth, G in sixteenths and the gains in 2^-20, so a
  // shift of 15 leaves fine codes with 16 fractional bits.
  logic signed [47:0] gain_signed;
  logic signed [47:0] proportional;
  logic signed [47:0] integral_step;
  logic signed [47:0] feedforward;
  logic signed [47:0] integrator;
  logic signed [47:0] integrator_next;
  logic signed [47:0] control;
  logic signed [47:0] code_rounded;
  logic [6:0]         code_next;

  logic signed [47:0] error_used;

  // A sample that could not be decoded counts as no error.
  assign error_used    = d_valid ? 48'(e) : 48'sd0;
  assign gain_signed   = $signed({36'd0, gain});
  assign proportional  = (error_used * gain_signed * 48'(KP_Q20) + 48'sd16384) >>> 15;
  assign integral_step = (error_used * gain_signed * 48'(KI_Q20) + 48'sd16384) >>> 15;
  assign feedforward   = step_line_valid[FEEDFORWARD_DELAY]
                       ? (48'(step_line[FEEDFORWARD_DELAY]) * gain_signed + 48'sd2048) >>> 12
                       : 48'sd0;

  // Positive e means a late divider edge, so both terms lower the code to raise the frequency.
  always_comb begin
    logic signed [47:0] sum;
    sum = integrator - integral_step - feedforward;
    if (sum < 0)
      integrator_next = '0;
    else if (sum > INTEGRATOR_TOP)
      integrator_next = INTEGRATOR_TOP;
    else
      integrator_next = sum;
  end

  assign control      = integrator_next - proportional;
  assign code_rounded = (control + (48'sd1 <<< (FRACTION - 1))) >>> FRACTION;
  assign code_next    = code_rounded < 0   ? 7'd0
                      : code_rounded > 127 ? 7'd127
                      : 7'(code_rounded);

  // ==============================================================================================
  // Integrator and fine code
  // ==============================================================================================

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= 48'(FINE_RESET) <<< FRACTION;
      fine_code  <= FINE_RESET;
    end else if (fine_load) begin
      integrator <= (48'(fine_value) <<< FRACTION) | (48'(fine_fraction) <<< (FRACTION - 8));
      fine_code  <= fine_value;
    end else if (live) begin
      integrator <= integrator_next;
      fine_code  <= code_next;
    end
  end

  always_comb begin
    for (int index = 0; index < 128; index++) fine[index] = 7'(index) < fine_code;
  end

endmodule
