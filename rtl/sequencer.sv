// ------------------------------------------------------------------------------------------------
// sequencer.sv
// Start-up, calibration, loop closing, hold and relock
// ------------------------------------------------------------------------------------------------

module sequencer #(
  parameter int         FLUSH_CYCLES = 8,
  parameter logic [7:0] FINE_LOW     = 8'd8,
  parameter logic [7:0] FINE_HIGH    = 8'd120
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       manual,
  input  logic       hold,
  input  logic       auto_relock,
  input  logic       lost_event,
  input  logic       calibration_normalising,
  input  logic       calibration_done,
  input  logic       calibration_failed,
  input  logic       band_step_valid,
  input  logic       learn_enable,
  input  logic       learn_done,
  input  logic [7:0] fine_code,
  input  logic [4:0] band,
  input  logic [4:0] band_limit,
  output logic       restart,
  output logic       release_due,
  output logic       divider_clear,
  output logic       calibrate,
  output logic       tracking,
  output logic       calibration_start,
  output logic       learn_start,
  output logic       learning,
  output logic       rebase,
  output logic       lock_active,
  output logic       lock_clear,
  output logic       band_faster,
  output logic       band_slower,
  output logic [3:0] state
);

  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] SEARCH    = 4'd1;
  localparam logic [3:0] NORMALISE = 4'd2;
  localparam logic [3:0] FLUSH     = 4'd3;
  localparam logic [3:0] ALIGN     = 4'd4;
  localparam logic [3:0] ACQUIRE   = 4'd5;
  localparam logic [3:0] TRACK     = 4'd6;
  localparam logic [3:0] HOLD      = 4'd7;
  localparam logic [3:0] FAILED    = 4'd8;
  localparam logic [3:0] PREPARE   = 4'd9;
  localparam logic [3:0] LEARN     = 4'd10;

  logic [3:0] count;
  logic       manual_run;
  logic       to_calibration;
  logic [4:0] step_holdoff;
  logic       starting;
  logic       release_loop;

  // Until the loop runs, the codes are presets or calibration results for the word written, so
  // a word step launches no feed-forward there. The end of a calibration sets them again.
  assign starting     = enable && start && (state == IDLE || state == FAILED);
  assign release_loop = state == PREPARE && count == '0 && !to_calibration;

  // High in the cycle whose closing edge releases restart
  assign release_due  = enable && ((state == PREPARE && count == '0) || state == ALIGN
                                   || (starting && manual && !calibrate));
  assign rebase       = state == IDLE || state == FAILED || state == SEARCH
                     || state == NORMALISE || state == LEARN || release_loop;
  assign lock_clear   = starting;
  assign lock_active  = state == TRACK;
  assign learning     = state == LEARN;

  // The divider domain's clear is released on the falling edge before restart falls, half a
  // reference period ahead of the divider's own release, because the clear tree cannot meet
  // recovery within the DCO period that the first divider edge leaves. div_clk stays low while
  // restart is high, so no edge reaches the released registers in that half period.
  logic release_early;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      release_early <= 1'b0;
    else
      release_early <= restart && release_due;
  end

  assign divider_clear = restart && !release_early;

  // calibrate changes only at an edge with restart high on both sides, so that the divider is
  // held while it changes, because the divider domain and the modulus read it without a
  // synchroniser. It is set in PREPARE and cleared in IDLE or FAILED, one cycle after the
  // restart that ends a calibration. A manual start that finds it still set goes through
  // PREPARE, which clears it before the release.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= IDLE;
      restart           <= 1'b1;
      calibrate         <= 1'b0;
      tracking          <= 1'b0;
      calibration_start <= 1'b0;
      learn_start       <= 1'b0;
      band_faster       <= 1'b0;
      band_slower       <= 1'b0;
      count             <= '0;
      manual_run        <= 1'b0;
      to_calibration    <= 1'b0;
      step_holdoff      <= '0;
    end else if (!enable) begin
      state             <= IDLE;
      restart           <= 1'b1;
      tracking          <= 1'b0;
      calibration_start <= 1'b0;
      learn_start       <= 1'b0;
      band_faster       <= 1'b0;
      band_slower       <= 1'b0;
    end else begin
      calibration_start <= 1'b0;
      learn_start       <= 1'b0;
      band_faster       <= 1'b0;
      band_slower       <= 1'b0;

      case (state)
        IDLE, FAILED: begin
          calibrate <= 1'b0;
          if (start) begin
            manual_run <= manual;
            step_holdoff <= '0;
            if (manual && !calibrate) begin
              state   <= FLUSH;
              restart <= 1'b0;
              count   <= 4'(FLUSH_CYCLES - 1);
            end else if (manual) begin
              state          <= PREPARE;
              restart        <= 1'b1;
              to_calibration <= 1'b0;
              count          <= 4'd1;
            end else begin
              state          <= PREPARE;
              restart        <= 1'b1;
              to_calibration <= 1'b1;
              count          <= 4'd1;
            end
          end
        end

        PREPARE: if (count != '0) begin
          calibrate <= to_calibration;
          count     <= count - 4'd1;
        end else if (to_calibration) begin
          state             <= SEARCH;
          restart           <= 1'b0;
          calibration_start <= 1'b1;
        end else begin
          state   <= FLUSH;
          restart <= 1'b0;
          count   <= 4'(FLUSH_CYCLES - 1);
        end

        SEARCH, NORMALISE: if (calibration_done) begin
          restart <= 1'b1;
          if (calibration_failed) begin
            state <= FAILED;
          end else if (learn_enable) begin
            state       <= LEARN;
            learn_start <= 1'b1;
          end else begin
            state          <= PREPARE;
            to_calibration <= 1'b0;
            count          <= 4'd1;
            step_holdoff   <= '0;
          end
        end else begin
          state <= calibration_normalising ? NORMALISE : SEARCH;
        end

        // Code widths with the loop open and the divider held, before the divider restarts
        LEARN: if (learn_done) begin
          state          <= PREPARE;
          to_calibration <= 1'b0;
          count          <= 4'd1;
          step_holdoff   <= '0;
        end

        // The divider runs open loop for FLUSH_CYCLES before the aligned restart, so that ncmash
        // and the integer delay line hold the current word when tracking begins.
        FLUSH: if (count == '0) begin
          state   <= ALIGN;
          restart <= 1'b1;
        end else begin
          count <= count - 4'd1;
        end

        ALIGN: begin
          state   <= ACQUIRE;
          restart <= 1'b0;
        end

        // The sample of the release edge precedes the first divider edge and is not used.
        ACQUIRE: begin
          state    <= TRACK;
          tracking <= 1'b1;
        end

        TRACK, HOLD: begin
          if (start) begin
            state    <= ALIGN;
            restart  <= 1'b1;
            tracking <= 1'b0;
          end else if (state == TRACK && lost_event && auto_relock) begin
            tracking <= 1'b0;
            restart  <= 1'b1;
            if (manual_run) begin
              state <= ALIGN;
            end else begin
              state          <= PREPARE;
              to_calibration <= 1'b1;
              count          <= 4'd1;
            end
          end else if (hold) begin
            state <= HOLD;
          end else begin
            state <= TRACK;

            // Band step, at most one a lock window, so that the loop settles on the new band first
            if (step_holdoff != '0) begin
              step_holdoff <= step_holdoff - 5'd1;
            end else if (state == TRACK && band_step_valid) begin
              if (fine_code < FINE_LOW && band > band_limit) begin
                band_faster  <= 1'b1;
                step_holdoff <= '1;
              end else if (fine_code > FINE_HIGH && band != 5'd31) begin
                band_slower  <= 1'b1;
                step_holdoff <= '1;
              end
            end
          end
        end

        default: begin
          state    <= IDLE;
          restart  <= 1'b1;
          tracking <= 1'b0;
        end
      endcase
    end
  end

  // Simulation check of the rule above
`ifndef SYNTHESIS
  logic armed;
  logic restart_before;
  logic calibrate_before;

  initial armed = 1'b0;

  always @(posedge ref_clk) begin
    armed            <= (^{restart, calibrate}) !== 1'bx;
    restart_before   <= restart;
    calibrate_before <= calibrate;
    if (armed && calibrate !== calibrate_before)
      assert (restart_before && restart)
        else $error("calibrate changed while restart was low on one side of the edge");
  end

  always @(negedge restart) begin
    if (rst_n === 1'b1)
      assert (release_early === 1'b1)
        else $error("restart fell without the divider clear released ahead of it");
  end
`endif

endmodule
