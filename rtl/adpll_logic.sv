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
  output logic [7:0]        fine_code,
  output logic              tracking,
  output logic [15:0]       reg_rdata,
  output logic [2:0]        dither,
  output logic [3:0]        dither_trim
);

  localparam logic [27:0] WORD_RESET        = 28'hA00_0000;
  localparam int          MODULATOR_LATENCY = 7;
  localparam int          SCALE_LATENCY     = 7;

  // A launched word reaches the divider on the fourth divider edge, enters ncmash on the fifth
  // and sets a ratio DIVIDER_LATENCY edges after it leaves the modulator. The gain scaling
  // takes SCALE_LATENCY of those cycles.
  localparam int FEEDFORWARD_DELAY = 9 + DIVIDER_LATENCY - SCALE_LATENCY;

  // ==============================================================================================
  // Reset of each clock domain
  // ==============================================================================================

  // rst_n reaches no register but the synchronisers' own. The divider domain's reset is released
  // on the second div_clk edge of the first run after a reset, because div_clk stays low while
  // restart is high.
  logic ref_rst_n;
  logic div_rst_n;

  reset_sync reference_reset (
    .clk     (ref_clk),
    .rst_n   (rst_n),
    .reset_n (ref_rst_n)
  );

  reset_sync divider_reset (
    .clk     (div_clk),
    .rst_n   (rst_n),
    .reset_n (div_rst_n)
  );

  // ==============================================================================================
  // Registers and sequencer
  // ==============================================================================================

  logic               enable;
  logic               start;
  logic               hold;
  logic               auto_relock;
  logic               selftest_start;
  logic               selftest_long;
  logic               manual;
  logic               feedforward_off;
  logic               clear_lost;
  logic               word_write;
  logic [27:0]        word_value;
  logic               word_pending;
  logic [4:0]         band_limit;
  logic               fine_load;
  logic [7:0]         fine_value;
  logic [7:0]         fine_fraction;
  logic [11:0]        gain;
  logic               preset_written;
  logic [3:0]         state;
  logic               calibrate;
  logic               release_due;
  logic               divider_clear;
  logic               calibration_start;
  logic               sequence_rebase;
  logic               rebase;
  logic               lock_active;
  logic               lock_clear;
  logic               band_faster;
  logic               band_slower;
  logic               locked;
  logic               lost_lock;
  logic               lost_event;
  logic               selftest_busy;
  logic signed [15:0] selftest_result;

  logic               calibration_normalising;
  logic               calibration_done;
  logic               calibration_failed;
  logic               calibration_band_load;
  logic [4:0]         calibration_band;
  logic               calibration_fine_load;
  logic [7:0]         calibration_fine;
  logic [7:0]         calibration_fraction;
  logic               calibration_gain_load;
  logic [11:0]        calibration_gain;
  logic               band_step_valid;
  logic [29:0]        band_step;

  logic               dither_enable;
  logic               dither_trim_load;
  logic [3:0]         dither_trim_value;

  logic               learn_enable;
  logic               learn_clear;
  logic               learn_start;
  logic               learning;
  logic               learn_done;
  logic               learn_missed;
  logic               learn_fine_load;
  logic [4:0]         learn_fine_offset;
  logic               learn_bank;
  logic [55:0]        corrections;
  logic [2:0]         tdc_code;

  assign rebase                  = sequence_rebase || preset_written;

  registers #(
    .WORD_RESET (WORD_RESET)
  ) register_file (
    .ref_clk               (ref_clk),
    .rst_n                 (ref_rst_n),
    .reg_write             (reg_write),
    .reg_address           (reg_address),
    .reg_wdata             (reg_wdata),
    .word_pending          (word_pending),
    .state                 (state),
    .fine_code             (fine_code),
    .locked                (locked),
    .lost_lock             (lost_lock),
    .calibration_failed    (calibration_failed),
    .selftest_busy         (selftest_busy),
    .selftest_result       (selftest_result),
    .calibration_band_load (calibration_band_load),
    .calibration_band      (calibration_band),
    .calibration_fine_load (calibration_fine_load),
    .calibration_fine      (calibration_fine),
    .calibration_fraction  (calibration_fraction),
    .calibration_gain_load (calibration_gain_load),
    .calibration_gain      (calibration_gain),
    .band_faster           (band_faster),
    .band_slower           (band_slower),
    .dither_trim           (dither_trim),
    .learn_missed          (learn_missed),
    .learn_bank            (learn_bank),
    .corrections           (corrections),
    .reg_rdata             (reg_rdata),
    .enable                (enable),
    .start                 (start),
    .hold                  (hold),
    .auto_relock           (auto_relock),
    .selftest_start        (selftest_start),
    .selftest_long         (selftest_long),
    .dither_enable         (dither_enable),
    .manual                (manual),
    .feedforward_off       (feedforward_off),
    .clear_lost            (clear_lost),
    .word_write            (word_write),
    .word_value            (word_value),
    .band                  (band),
    .band_limit            (band_limit),
    .fine_load             (fine_load),
    .fine_value            (fine_value),
    .fine_fraction         (fine_fraction),
    .gain                  (gain),
    .dither_trim_load      (dither_trim_load),
    .dither_trim_value     (dither_trim_value),
    .preset_written        (preset_written),
    .learn_enable          (learn_enable),
    .learn_clear           (learn_clear)
  );

  sequencer control (
    .ref_clk                 (ref_clk),
    .rst_n                   (ref_rst_n),
    .enable                  (enable),
    .start                   (start),
    .manual                  (manual),
    .hold                    (hold),
    .auto_relock             (auto_relock),
    .lost_event              (lost_event),
    .calibration_normalising (calibration_normalising),
    .calibration_done        (calibration_done),
    .calibration_failed      (calibration_failed),
    .band_step_valid         (band_step_valid),
    .learn_enable            (learn_enable),
    .learn_done              (learn_done),
    .fine_code               (fine_code),
    .band                    (band),
    .band_limit              (band_limit),
    .restart                 (restart),
    .release_due             (release_due),
    .divider_clear           (divider_clear),
    .calibrate               (calibrate),
    .tracking                (tracking),
    .calibration_start       (calibration_start),
    .learn_start             (learn_start),
    .learning                (learning),
    .rebase                  (sequence_rebase),
    .lock_active             (lock_active),
    .lock_clear              (lock_clear),
    .band_faster             (band_faster),
    .band_slower             (band_slower),
    .state                   (state)
  );

  // ==============================================================================================
  // Word crossing and gain scaling
  // ==============================================================================================

  logic               first_edge;
  logic               step_valid;
  logic signed [28:0] step;
  logic [27:0]        word_divider;
  logic [27:0]        word_latest;
  logic [11:0]        ratio_launched;
  logic               scale_busy;
  logic               scaled_valid;
  logic signed [28:0] scaled_step;
  logic [11:0]        scaled_gain;
  logic               scale_product_start;
  logic signed [24:0] scale_multiplicand;
  logic [11:0]        scale_multiplier;
  logic               scale_product_hold;
  logic               scale_product_free;
  logic               scale_product_done;
  logic               calibration_product_request;
  logic signed [24:0] calibration_multiplicand;
  logic [11:0]        calibration_multiplier;
  logic               calibration_product_done;
  logic signed [36:0] product_result;

  word_sync #(
    .WORD_RESET (WORD_RESET)
  ) word_transfer (
    .ref_clk       (ref_clk),
    .div_clk       (div_clk),
    .ref_rst_n     (ref_rst_n),
    .div_rst_n     (div_rst_n),
    .word_write    (word_write),
    .word_value    (word_value),
    .first_edge    (first_edge),
    .rebase        (rebase),
    .launch_wait   (scale_busy),
    .release_due   (release_due),
    .word_pending  (word_pending),
    .step_valid    (step_valid),
    .step          (step),
    .word_divider  (word_divider),
    .word_latest   (word_latest),
    .ratio_launched (ratio_launched)
  );

  gain_scale scaling (
    .ref_clk        (ref_clk),
    .rst_n          (ref_rst_n),
    .rebase         (rebase),
    .ratio_reference (word_latest[27:16]),
    .gain           (gain),
    .step_valid     (step_valid),
    .step           (step),
    .ratio_new       (ratio_launched),
    .busy           (scale_busy),
    .scaled_valid   (scaled_valid),
    .scaled_step    (scaled_step),
    .scaled_gain    (scaled_gain),
    .product_start        (scale_product_start),
    .product_multiplicand (scale_multiplicand),
    .product_multiplier   (scale_multiplier),
    .product_hold         (scale_product_hold),
    .product_free         (scale_product_free),
    .product_done         (scale_product_done),
    .product_result       (product_result[35:0])
  );

  // One shift-add unit for the products that change only at a calibration, a rebase or a step
  product multiplier (
    .clk                      (ref_clk),
    .rst_n                    (ref_rst_n),
    .scale_start              (scale_product_start),
    .scale_multiplicand       (scale_multiplicand),
    .scale_multiplier         (scale_multiplier),
    .scale_hold               (scale_product_hold),
    .calibration_request      (calibration_product_request),
    .calibration_multiplicand (calibration_multiplicand),
    .calibration_multiplier   (calibration_multiplier),
    .scale_free               (scale_product_free),
    .scale_done               (scale_product_done),
    .calibration_done         (calibration_product_done),
    .result                   (product_result)
  );

  // ==============================================================================================
  // Divider domain
  // ==============================================================================================

  logic signed [3:0]  y;
  logic signed [3:0]  y_next;
  logic [23:0]        x_applied;
  logic signed [31:0] q;
  logic [7:0]         cycle_gray;
  logic [7:0]         cycle_gray_fall;

  ncmash modulator (
    .clk       (div_clk),
    .rst_n     (div_rst_n),
    .enable    (!calibrate),
    .dither_en (1'b1),
    .x         (word_divider[23:0]),
    .y         (y),
    .y_next    (y_next),
    .x_applied (x_applied)
  );

  divider_control #(
    .DIVIDER_LATENCY   (DIVIDER_LATENCY),
    .RESTART_LEAD      (RESTART_LEAD),
    .MODULATOR_LATENCY (MODULATOR_LATENCY),
    .INTEGER_RESET     (WORD_RESET[27:24])
  ) divider (
    .div_clk         (div_clk),
    .rst_n           (div_rst_n),
    .restart_clear   (divider_clear),
    .calibrate       (calibrate),
    .word_integer    (word_divider[27:24]),
    .y               (y),
    .y_next          (y_next),
    .x_applied       (x_applied),
    .first_edge      (first_edge),
    .modulus         (modulus),
    .q               (q),
    .cycle_gray      (cycle_gray),
    .cycle_gray_fall (cycle_gray_fall)
  );

  // ==============================================================================================
  // Reference domain loop
  // ==============================================================================================

  logic              d_valid;
  logic signed [9:0] d;
  logic [9:0]        reference;
  logic signed [9:0] e;
  logic [2:0]        dither_sample;
  logic [9:0]        reference_corrected;

  tdc_decode #(
    .COUNT_DELAY  (COUNT_DELAY),
    .DIVIDER_SKEW (DIVIDER_SKEW)
  ) decode (
    .ref_clk     (ref_clk),
    .rst_n       (ref_rst_n),
    .s           (s),
    .cr          (cr),
    .ch          (ch),
    .cd          (cd),
    .corrections (corrections),
    .valid       (d_valid),
    .sample_code (tdc_code),
    .d           (d),
    .reference   (reference)
  );

  // ==============================================================================================
  // Code-width learning
  // ==============================================================================================

  // Each half holds the fine code 16 or 24 codes below the normalised one, so that the DCO runs
  // fast and its phase sweeps the reference period. The end loads the normalised code again.
  logic       filter_fine_load;
  logic [7:0] filter_fine_value;

  code_learning widths (
    .ref_clk     (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (learn_start),
    .active      (learning),
    .clear       (calibration_start || learn_clear),
    .code        (tdc_code),
    .fine_load   (learn_fine_load),
    .fine_offset (learn_fine_offset),
    .done        (learn_done),
    .missed      (learn_missed),
    .bank        (learn_bank),
    .corrections (corrections)
  );

  assign filter_fine_load  = fine_load || learn_fine_load;
  assign filter_fine_value = fine_value < 8'(learn_fine_offset) ? 8'd0
                           : fine_value - 8'(learn_fine_offset);

  // Feed-forward off passes a zero step. The gain still follows the word.
  /* verilator lint_off PINCONNECTEMPTY */
  loop_filter #(
    .FEEDFORWARD_DELAY (FEEDFORWARD_DELAY)
  ) filter (
    .ref_clk       (ref_clk),
    .rst_n         (ref_rst_n),
    .d             (d),
    .d_valid       (d_valid),
    .dither        (dither_sample),
    .q             (q),
    .tracking      (tracking),
    .hold          (hold),
    .gain_load     (rebase),
    .gain_value    (gain),
    .fine_load     (filter_fine_load),
    .fine_value    (filter_fine_value),
    .fine_fraction (fine_fraction),
    .step_clear    (rebase),
    .step_valid    (scaled_valid),
    .step          (feedforward_off ? 29'sd0 : scaled_step),
    .step_gain     (scaled_gain),
    .shift_valid   (band_faster || band_slower),
    .shift         (band_faster ? $signed({2'b00, band_step}) : -$signed({2'b00, band_step})),
    .e             (e),
    .gain          (),
    .fine_code     (fine_code),
    .fine          (fine)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  calibration frequency_count (
    .ref_clk         (ref_clk),
    .rst_n           (ref_rst_n),
    .start           (calibration_start),
    .target          (word_latest[27:11]),
    .band_limit      (band_limit),
    .d               (d),
    .dither          (dither_sample),
    .rise_gray       (cycle_gray),
    .fall_gray       (cycle_gray_fall),
    .normalising     (calibration_normalising),
    .done            (calibration_done),
    .failed          (calibration_failed),
    .band_load       (calibration_band_load),
    .band_value      (calibration_band),
    .fine_load       (calibration_fine_load),
    .fine_value      (calibration_fine),
    .fine_fraction   (calibration_fraction),
    .gain_load       (calibration_gain_load),
    .gain_value      (calibration_gain),
    .band_step_valid (band_step_valid),
    .band_step       (band_step),
    .product_request      (calibration_product_request),
    .product_multiplicand (calibration_multiplicand),
    .product_multiplier   (calibration_multiplier),
    .product_done         (calibration_product_done),
    .product_result       (product_result)
  );

  lock_detector lock (
    .ref_clk    (ref_clk),
    .rst_n      (ref_rst_n),
    .active     (lock_active),
    .clear      (lock_clear),
    .clear_lost (clear_lost),
    .e          (e),
    .e_valid    (d_valid),
    .fine_code  (fine_code),
    .ratio      (word_latest[27:12]),
    .locked     (locked),
    .lost_lock  (lost_lock),
    .lost_event (lost_event)
  );

  reference_dither reference_delay (
    .ref_clk       (ref_clk),
    .rst_n         (ref_rst_n),
    .enable        (dither_enable && !learning),
    .learn         (tracking && !hold),
    .word_fraction (word_latest[20:0]),
    .e             (e),
    .e_valid       (d_valid),
    .trim_load     (dither_trim_load),
    .trim_value    (dither_trim_value),
    .dither        (dither),
    .dither_sample (dither_sample),
    .trim          (dither_trim)
  );

  // The delayed edge reads later by two sixteenths a dither step
  assign reference_corrected = reference - 10'({dither_sample, 1'b0});

  selftest monitor (
    .ref_clk     (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (selftest_start),
    .long_window (selftest_long),
    .reference   (reference_corrected),
    .advance_nominal (word_latest[26:0]),
    .busy        (selftest_busy),
    .result      (selftest_result)
  );

  // e changes only after a falling edge. Registered on the rising edge that takes it into the
  // filter, e_dbg holds the same value from that edge, with its output budget a whole cycle.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      e_dbg <= '0;
    end else begin
      e_dbg <= 16'(e);
    end
  end

endmodule
