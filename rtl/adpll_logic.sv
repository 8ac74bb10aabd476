// ------------------------------------------------------------------------------------------------
// adpll_logic.sv
// Loop logic top, reference and divider domains
// ------------------------------------------------------------------------------------------------

module adpll_logic #(
  parameter int COUNT_DELAY     = 1,
  parameter int DIVIDER_SKEW    = 0,
  parameter int DIVIDER_LATENCY = 1,
  parameter int RESTART_LEAD    = 1
) (
  input  logic              ref_clk,
  input  logic              div_clk,
  input  logic              rst_n,
  input  logic [7:0]        s,
  input  logic [2:0]        cr,
  input  logic [2:0]        ch,
  input  logic [2:0]        cd,
  input  logic              reg_write,
  input  logic [3:0]        reg_address,
  input  logic [15:0]       reg_wdata,
  output logic [127:0]      fine,
  output logic [4:0]        band,
  output logic [5:0]        modulus,
  output logic              restart,
  output logic [15:0]       e_dbg,
  output logic [6:0]        fine_code,
  output logic              tracking,
  output logic [15:0]       reg_rdata
);

  localparam logic [27:0] WORD_RESET        = 28'hA00_0000;
  localparam int          MODULATOR_LATENCY = 7;

  // A launched word reaches the divider on the fourth divider edge, enters ncmash on the fifth
  // and sets a ratio DIVIDER_LATENCY edges after it leaves the modulator.
  localparam int FEEDFORWARD_DELAY = 9 + DIVIDER_LATENCY;

  // ==============================================================================================
  // Registers and sequencer
  // ==============================================================================================

  logic        enable;
  logic        start;
  logic        hold;
  logic        word_write;
  logic [27:0] word_value;
  logic        word_pending;
  logic        fine_load;
  logic [6:0]  fine_value;
  logic [7:0]  fine_fraction;
  logic [11:0] gain;
  logic [3:0]  state;

  registers #(
    .WORD_RESET (WORD_RESET)
  ) register_file (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .reg_write     (reg_write),
    .reg_address   (reg_address),
    .reg_wdata     (reg_wdata),
    .word_pending  (word_pending),
    .state         (state),
    .fine_code     (fine_code),
    .reg_rdata     (reg_rdata),
    .enable        (enable),
    .start         (start),
    .hold          (hold),
    .word_write    (word_write),
    .word_value    (word_value),
    .band          (band),
    .fine_load     (fine_load),
    .fine_value    (fine_value),
    .fine_fraction (fine_fraction),
    .gain          (gain)
  );

  sequencer control (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .enable   (enable),
    .start    (start),
    .restart  (restart),
    .tracking (tracking),
    .state    (state)
  );

  // ==============================================================================================
  // Word crossing
  // ==============================================================================================

  logic               first_edge;
  logic               step_valid;
  logic signed [28:0] step;
  logic [27:0]        word_divider;

  word_sync #(
    .WORD_RESET (WORD_RESET)
  ) word_transfer (
    .ref_clk      (ref_clk),
    .div_clk      (div_clk),
    .rst_n        (rst_n),
    .word_write   (word_write),
    .word_value   (word_value),
    .first_edge   (first_edge),
    .word_pending (word_pending),
    .step_valid   (step_valid),
    .step         (step),
    .word_divider (word_divider)
  );

  // ==============================================================================================
  // Divider domain
  // ==============================================================================================

  logic signed [3:0]  y;
  logic [23:0]        x_applied;
  logic signed [31:0] q;

  // Read by the calibration counter, which is not yet placed
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0]         cycle_gray;
  /* verilator lint_on UNUSEDSIGNAL */

  ncmash modulator (
    .clk       (div_clk),
    .rst_n     (rst_n),
    .enable    (1'b1),
    .dither_en (1'b1),
    .x         (word_divider[23:0]),
    .y         (y),
    .x_applied (x_applied)
  );

  divider_control #(
    .DIVIDER_LATENCY   (DIVIDER_LATENCY),
    .RESTART_LEAD      (RESTART_LEAD),
    .MODULATOR_LATENCY (MODULATOR_LATENCY)
  ) divider (
    .div_clk      (div_clk),
    .restart      (restart),
    .word_integer (word_divider[27:24]),
    .y            (y),
    .x_applied    (x_applied),
    .first_edge   (first_edge),
    .modulus      (modulus),
    .q            (q),
    .cycle_gray   (cycle_gray)
  );

  // ==============================================================================================
  // Reference domain loop
  // ==============================================================================================

  logic              d_valid;
  logic signed [9:0] d;
  logic signed [9:0] e;

  tdc_decode #(
    .COUNT_DELAY  (COUNT_DELAY),
    .DIVIDER_SKEW (DIVIDER_SKEW)
  ) decode (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .s       (s),
    .cr      (cr),
    .ch      (ch),
    .cd      (cd),
    .valid   (d_valid),
    .d       (d)
  );

  loop_filter #(
    .FEEDFORWARD_DELAY (FEEDFORWARD_DELAY)
  ) filter (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .d             (d),
    .d_valid       (d_valid),
    .q             (q),
    .tracking      (tracking),
    .hold          (hold),
    .gain          (gain),
    .fine_load     (fine_load),
    .fine_value    (fine_value),
    .fine_fraction (fine_fraction),
    .step_valid    (step_valid),
    .step          (step),
    .e             (e),
    .fine_code     (fine_code),
    .fine          (fine)
  );

  assign e_dbg = 16'(e);

endmodule
