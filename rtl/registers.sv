// ------------------------------------------------------------------------------------------------
// registers.sv
// Register port of the loop logic
// ------------------------------------------------------------------------------------------------

module registers #(
  parameter logic [27:0] WORD_RESET       = 28'hA00_0000,
  parameter logic [4:0]  BAND_RESET       = 5'd31,
  parameter logic [4:0]  BAND_LIMIT_RESET = 5'd0,
  parameter logic [11:0] GAIN_RESET       = 12'd800,
  parameter logic [7:0]  FINE_TOP         = 8'd128
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               reg_write,
  input  logic [3:0]         reg_address,
  input  logic [15:0]        reg_wdata,
  input  logic               word_pending,
  input  logic [3:0]         state,
  input  logic [7:0]         fine_code,
  input  logic               locked,
  input  logic               lost_lock,
  input  logic               calibration_failed,
  input  logic               selftest_busy,
  input  logic signed [15:0] selftest_result,
  input  logic               calibration_band_load,
  input  logic [4:0]         calibration_band,
  input  logic               calibration_fine_load,
  input  logic [7:0]         calibration_fine,
  input  logic [7:0]         calibration_fraction,
  input  logic               calibration_gain_load,
  input  logic [11:0]        calibration_gain,
  input  logic               band_faster,
  input  logic               band_slower,
  input  logic [3:0]         dither_trim,
  input  logic               learn_missed,
  input  logic               learn_bank,
  input  logic [55:0]        corrections,
  output logic [15:0]        reg_rdata,
  output logic               enable,
  output logic               start,
  output logic               hold,
  output logic               auto_relock,
  output logic               selftest_start,
  output logic               selftest_long,
  output logic               dither_enable,
  output logic               manual,
  output logic               feedforward_off,
  output logic               clear_lost,
  output logic               word_write,
  output logic [27:0]        word_value,
  output logic [4:0]         band,
  output logic [4:0]         band_limit,
  output logic               fine_load,
  output logic [7:0]         fine_value,
  output logic [7:0]         fine_fraction,
  output logic [11:0]        gain,
  output logic               dither_trim_load,
  output logic [3:0]         dither_trim_value,
  output logic               preset_written,
  output logic               learn_enable,
  output logic               learn_clear
);

  // ==============================================================================================
  // Map
  // ==============================================================================================

  localparam logic [3:0] CONTROL   = 4'd0;
  localparam logic [3:0] WORD_LOW  = 4'd1;
  localparam logic [3:0] WORD_HIGH = 4'd2;
  localparam logic [3:0] STATUS    = 4'd3;
  localparam logic [3:0] BAND      = 4'd4;
  localparam logic [3:0] FINE      = 4'd5;
  localparam logic [3:0] GAIN      = 4'd6;
  localparam logic [3:0] SELFTEST  = 4'd7;
  localparam logic [3:0] LEARN     = 4'd8;
  localparam logic [3:0] CORRECT01 = 4'd9;
  localparam logic [3:0] CORRECT23 = 4'd10;
  localparam logic [3:0] CORRECT45 = 4'd11;
  localparam logic [3:0] CORRECT67 = 4'd12;

  // ==============================================================================================
  // Writes
  // ==============================================================================================

  logic [15:0] word_low;
  logic [11:0] word_high;
  logic        host_write;

  assign word_value = {word_high, word_low};
  assign host_write = reg_write
                   && (reg_address == BAND || reg_address == FINE || reg_address == GAIN);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable            <= 1'b0;
      start             <= 1'b0;
      hold              <= 1'b0;
      auto_relock       <= 1'b0;
      selftest_start    <= 1'b0;
      selftest_long     <= 1'b0;
      dither_enable     <= 1'b0;
      manual            <= 1'b0;
      feedforward_off   <= 1'b0;
      clear_lost        <= 1'b0;
      word_low          <= WORD_RESET[15:0];
      word_high         <= WORD_RESET[27:16];
      word_write        <= 1'b0;
      band              <= BAND_RESET;
      band_limit        <= BAND_LIMIT_RESET;
      fine_load         <= 1'b0;
      fine_value        <= '0;
      fine_fraction     <= '0;
      gain              <= GAIN_RESET;
      dither_trim_load  <= 1'b0;
      dither_trim_value <= '0;
      preset_written    <= 1'b0;
      learn_enable      <= 1'b1;
      learn_clear       <= 1'b0;
    end else begin
      start             <= 1'b0;
      selftest_start    <= 1'b0;
      clear_lost        <= 1'b0;
      word_write        <= 1'b0;
      fine_load         <= 1'b0;
      preset_written    <= host_write;
      dither_trim_load  <= 1'b0;
      learn_clear       <= 1'b0;

      if (reg_write) begin
        case (reg_address)
          CONTROL: begin
            enable          <= reg_wdata[0];
            start           <= reg_wdata[1];
            hold            <= reg_wdata[2];
            auto_relock     <= reg_wdata[3];
            selftest_start  <= reg_wdata[4];
            selftest_long   <= reg_wdata[5];
            dither_enable   <= reg_wdata[6];
            manual          <= reg_wdata[7];
            feedforward_off <= reg_wdata[8];
          end
          WORD_LOW:  word_low <= reg_wdata;
          WORD_HIGH: begin
            word_high  <= reg_wdata[11:0];
            word_write <= 1'b1;
          end
          STATUS:    clear_lost <= reg_wdata[1];
          BAND: begin
            band       <= reg_wdata[4:0];
            band_limit <= reg_wdata[12:8];
          end
          FINE: begin
            fine_value    <= reg_wdata[7:0] > FINE_TOP ? FINE_TOP : reg_wdata[7:0];
            fine_fraction <= reg_wdata[7:0] >= FINE_TOP ? 8'd0 : reg_wdata[15:8];
            fine_load     <= 1'b1;
          end
          GAIN: begin
            gain              <= reg_wdata[11:0];
            dither_trim_value <= reg_wdata[15:12];
            dither_trim_load  <= 1'b1;
          end
          LEARN: begin
            learn_enable <= reg_wdata[0];
            learn_clear  <= reg_wdata[1];
          end
          default: ;
        endcase
      end

      // Calibration and the band step in tracking
      if (calibration_band_load)
        band <= calibration_band;
      else if (band_faster)
        band <= band - 5'd1;
      else if (band_slower)
        band <= band + 5'd1;

      if (calibration_fine_load) begin
        fine_value    <= calibration_fine;
        fine_fraction <= calibration_fraction;
        fine_load     <= 1'b1;
      end

      if (calibration_gain_load)
        gain <= calibration_gain;
    end
  end

  // ==============================================================================================
  // Reads
  // ==============================================================================================

  // Addresses 8 to 15 form a second bank. It adds one select level and no address decode to the
  // read path, the path with the least setup margin.
  logic [15:0] low_bank;
  logic [15:0] high_bank;

  function automatic logic [15:0] correction_pair(input logic [13:0] pair);
    return {pair[13], pair[13:7], pair[6], pair[6:0]};
  endfunction

  always_comb begin
    case (reg_address[2:0])
      LEARN[2:0]:     high_bank = {13'd0, learn_bank, learn_missed, learn_enable};
      CORRECT01[2:0]: high_bank = correction_pair(corrections[13:0]);
      CORRECT23[2:0]: high_bank = correction_pair(corrections[27:14]);
      CORRECT45[2:0]: high_bank = correction_pair(corrections[41:28]);
      CORRECT67[2:0]: high_bank = correction_pair(corrections[55:42]);
      default:        high_bank = '0;
    endcase
  end

  assign reg_rdata = reg_address[3] ? high_bank : low_bank;

  always_comb begin
    case ({1'b0, reg_address[2:0]})
      CONTROL:   low_bank = {7'd0, feedforward_off, manual, dither_enable, selftest_long, 1'b0,
                             auto_relock, hold, 1'b0, enable};
      WORD_LOW:  low_bank = word_low;
      WORD_HIGH: low_bank = {4'd0, word_high};
      STATUS:    low_bank = {6'd0, learn_missed, selftest_busy, state, word_pending,
                             calibration_failed, lost_lock, locked};
      BAND:      low_bank = {3'd0, band_limit, 3'd0, band};
      FINE:      low_bank = {8'd0, fine_code};
      GAIN:      low_bank = {dither_trim, gain};
      SELFTEST:  low_bank = selftest_result;
      default:   low_bank = '0;
    endcase
  end

endmodule
