// ------------------------------------------------------------------------------------------------
// sequencer.sv
// Divider restart and loop closing
// ------------------------------------------------------------------------------------------------

module sequencer #(
  parameter int FLUSH_CYCLES = 8
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  output logic       restart,
  output logic       tracking,
  output logic [3:0] state
);

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] FLUSH   = 4'd1;
  localparam logic [3:0] ALIGN   = 4'd2;
  localparam logic [3:0] ACQUIRE = 4'd3;
  localparam logic [3:0] TRACK   = 4'd4;

  logic [3:0] count;

  // The divider runs open loop for FLUSH_CYCLES before the aligned restart, so that ncmash and
  // the integer delay line hold the current word when tracking begins.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      restart  <= 1'b1;
      tracking <= 1'b0;
      count    <= '0;
    end else if (!enable) begin
      state    <= IDLE;
      restart  <= 1'b1;
      tracking <= 1'b0;
    end else begin
      case (state)
        IDLE: if (start) begin
          state   <= FLUSH;
          restart <= 1'b0;
          count   <= 4'(FLUSH_CYCLES - 1);
        end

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

        TRACK: if (start) begin
          state    <= ALIGN;
          restart  <= 1'b1;
          tracking <= 1'b0;
        end

        default: begin
          state    <= IDLE;
          restart  <= 1'b1;
          tracking <= 1'b0;
        end
      endcase
    end
  end

endmodule
