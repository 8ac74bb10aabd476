// ------------------------------------------------------------------------------------------------
// registers.sv
// Register port of the loop logic
// ------------------------------------------------------------------------------------------------

module registers #(
  parameter logic [27:0] WORD_RESET = 28'hA00_0000,
  parameter logic [4:0]  BAND_RESET = 5'd16,
  parameter logic [11:0] GAIN_RESET = 12'd1600
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_wdata,
  input  logic        word_pending,
  input  logic [3:0]  state,
  input  logic [6:0]  fine_code,
  output logic [15:0] reg_rdata,
  output logic        enable,
  output logic        start,
  output logic        hold,
  output logic        word_write,
  output logic [27:0] word_value,
  output logic [4:0]  band,
  output logic        fine_load,
  output logic [6:0]  fine_value,
  output logic [7:0]  fine_fraction,
  output logic [11:0] gain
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

  // ==============================================================================================
  // Writes
  // ==============================================================================================

  logic [15:0] word_low;
  logic [11:0] word_high;

  assign word_value = {word_high, word_low};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable     <= 1'b0;
      start      <= 1'b0;
      hold       <= 1'b0;
      word_low   <= WORD_RESET[15:0];
      word_high  <= WORD_RESET[27:16];
      word_write <= 1'b0;
      band       <= BAND_RESET;
      fine_load  <= 1'b0;
      fine_value <= '0;
      fine_fraction <= '0;
      gain       <= GAIN_RESET;
    end else begin
      start      <= 1'b0;
      word_write <= 1'b0;
      fine_load  <= 1'b0;

      if (reg_write) begin
        case (reg_address)
          CONTROL: begin
            enable <= reg_wdata[0];
            start  <= reg_wdata[1];
            hold   <= reg_wdata[2];
          end
          WORD_LOW:  word_low <= reg_wdata;
          WORD_HIGH: begin
            word_high  <= reg_wdata[11:0];
            word_write <= 1'b1;
          end
          BAND:      band <= reg_wdata[4:0];
          FINE: begin
            fine_value    <= reg_wdata[6:0];
            fine_fraction <= reg_wdata[15:8];
            fine_load     <= 1'b1;
          end
          GAIN:      gain <= reg_wdata[11:0];
          default:   ;
        endcase
      end
    end
  end

  // ==============================================================================================
  // Reads
  // ==============================================================================================

  always_comb begin
    case (reg_address)
      CONTROL:   reg_rdata = {13'd0, hold, 1'b0, enable};
      WORD_LOW:  reg_rdata = word_low;
      WORD_HIGH: reg_rdata = {4'd0, word_high};
      STATUS:    reg_rdata = {8'd0, state, word_pending, 3'd0};
      BAND:      reg_rdata = {11'd0, band};
      FINE:      reg_rdata = {9'd0, fine_code};
      GAIN:      reg_rdata = {4'd0, gain};
      default:   reg_rdata = '0;
    endcase
  end

endmodule
