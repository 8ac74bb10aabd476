// ------------------------------------------------------------------------------------------------
// adpll_cosim.sv
// Loop logic on one input and one output vector
// ------------------------------------------------------------------------------------------------

module adpll_cosim (
  input  logic [40:0]  din,
  output logic [187:0] dout
);

  adpll_logic logic_top (
    .ref_clk     (din[0]),
    .div_clk     (din[1]),
    .s           (din[9:2]),
    .cr          (din[12:10]),
    .ch          (din[15:13]),
    .cd          (din[18:16]),
    .rst_n       (din[19]),
    .reg_write   (din[20]),
    .reg_address (din[24:21]),
    .reg_wdata   (din[40:25]),
    .fine        (dout[127:0]),
    .band        (dout[132:128]),
    .modulus     (dout[138:133]),
    .restart     (dout[139]),
    .e_dbg       (dout[155:140]),
    .fine_code   ({dout[180], dout[162:156]}),
    .tracking    (dout[163]),
    .reg_rdata   (dout[179:164]),
    .dither      (dout[183:181]),
    .dither_trim (dout[187:184])
  );

endmodule
