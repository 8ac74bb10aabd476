// ------------------------------------------------------------------------------------------------
// tdc_decode_tb.sv
// Testbench applying sample vectors to tdc_decode
// ------------------------------------------------------------------------------------------------

`timescale 1ps/1ps

module tdc_decode_tb;

  logic              ref_clk = 1'b0;
  logic              rst_n   = 1'b0;
  logic [7:0]        s;
  logic [2:0]        cr;
  logic [2:0]        ch;
  logic [2:0]        cd;
  logic              valid;
  logic [9:0]        reference;
  logic [55:0]       corrections = '0;
  logic [2:0]        sample_code;
  logic signed [9:0] d;

  tdc_decode dut (.*);

  integer file;
  integer fields;
  string  path;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    #100 rst_n = 1'b1;

    // One reference cycle a vector: samples change after the rising edge, read on the falling
    while (!$feof(file)) begin
      fields = $fscanf(file, "%h %h %h %h\n", s, cr, ch, cd);
      if (fields != 4) $fatal(1, "vector line with %0d fields", fields);
      #100 ref_clk = 1'b1;
      #100 ref_clk = 1'b0;
      #10;
      if ((^{s, cr, ch, cd}) === 1'bx) $fatal(1, "unknown input s=%b cr=%b ch=%b cd=%b", s, cr, ch, cd);
      $display("word %0d %0d", d, valid);
    end
    $finish;
  end

endmodule
