// ------------------------------------------------------------------------------------------------
// tdc_decode_exhaustive_tb.sv
// Table decode against the serial decode, every input
// ------------------------------------------------------------------------------------------------

`timescale 1ps/1ps

module tdc_decode_exhaustive_tb;

  parameter int COUNT_DELAY  = 1;
  parameter int DIVIDER_SKEW = 0;

  logic              ref_clk = 1'b0;
  logic              rst_n   = 1'b1;
  logic [7:0]        s       = 8'h0F;
  logic [2:0]        cr      = '0;
  logic [2:0]        ch      = '0;
  logic [2:0]        cd      = '0;
  logic              valid;
  logic signed [9:0] d;
  logic [9:0]        reference;
  logic [55:0]       corrections = '0;
  logic [2:0]        sample_code;
  logic              serial_valid;
  logic signed [9:0] serial_d;
  logic [9:0]        serial_reference;

  tdc_decode #(
    .COUNT_DELAY  (COUNT_DELAY),
    .DIVIDER_SKEW (DIVIDER_SKEW)
  ) table_decode (.*);

  tdc_decode_serial #(
    .COUNT_DELAY  (COUNT_DELAY),
    .DIVIDER_SKEW (DIVIDER_SKEW)
  ) serial_decode (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .s         (s),
    .cr        (cr),
    .ch        (ch),
    .cd        (cd),
    .valid     (serial_valid),
    .d         (serial_d),
    .reference (serial_reference)
  );

  int checked    = 0;
  int mismatches = 0;

  task automatic compare(input int vector);
    checked++;
    if ({valid, d, reference} !== {serial_valid, serial_d, serial_reference}) begin
      mismatches++;
      if (mismatches <= 10)
        $display("mismatch %0d table %0d %0d %0d serial %0d %0d %0d", vector, d, valid,
                 reference, serial_d, serial_valid, serial_reference);
    end
  endtask

  // Inputs change in the high half cycle and are read on the falling edge
  initial begin
    #5 rst_n = 1'b0;
    #5 compare(-1);
    #90 rst_n = 1'b1;

    for (int vector = 0; vector < 1 << 17; vector++) begin
      #100 ref_clk = 1'b1;
      #30 {s, cr, ch, cd} = 17'(vector);
      #70 ref_clk = 1'b0;
      #10 compare(vector);
    end
    $display("checked %0d %0d", checked, mismatches);
    $finish;
  end

endmodule
