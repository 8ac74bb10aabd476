// ------------------------------------------------------------------------------------------------
// reset_tb.sv
// Testbench printing every output bit around reset
// ------------------------------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_tb;

  logic [40:0]  din;
  logic [187:0] dout;

  adpll_cosim dut (.din(din), .dout(dout));

  // Inputs other than rst_n start unknown, as a pad would before power-up settles
  initial begin
    din = 'x;
    #10 din[19] = 1'b0;
    #10 $display("state reset_no_clock %b", dout);

    din[0]     = 1'b0;
    din[1]     = 1'b0;
    din[18:2]  = '0;
    din[40:20] = '0;
    repeat (4) begin
      #1250 din[0] = 1'b1;
      #1250 din[0] = 1'b0;
    end
    $display("state reset_clocked %b", dout);

    din[19] = 1'b1;
    repeat (4) begin
      #1250 din[0] = 1'b1;
      #1250 din[0] = 1'b0;
    end
    $display("state released %b", dout);
    $finish;
  end

endmodule
