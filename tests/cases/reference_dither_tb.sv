// ------------------------------------------------------------------------------------------------
// reference_dither_tb.sv
// Dither codes of the reference dither after reset
// ------------------------------------------------------------------------------------------------

`timescale 1ps/1ps

module reference_dither_tb;

  localparam int CYCLES = 300;

  logic              ref_clk = 1'b0;
  logic              rst_n   = 1'b1;
  logic [2:0]        dither;
  logic [2:0]        dither_sample;
  logic [3:0]        trim;

  reference_dither dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .enable(1'b1), .learn(1'b0), .word_fraction('0),
    .e('0), .e_valid(1'b0), .trim_load(1'b0), .trim_value('0), .dither(dither),
    .dither_sample(dither_sample), .trim(trim));

  always #1250 ref_clk = ~ref_clk;

  initial begin
    // a falling edge of rst_n, because the reset is asynchronous
    #100 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge ref_clk);
      #10 $display("code %0d %0d %0d", cycle, dither, dut.lfsr);
    end
    $finish;
  end

endmodule
