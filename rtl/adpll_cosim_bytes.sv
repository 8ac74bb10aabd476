// ------------------------------------------------------------------------------------------------
// adpll_cosim_bytes.sv
// Byte-wide port view of adpll_cosim for d_cosim
// ------------------------------------------------------------------------------------------------

// The ngspice shim drives each port bit with a 32-bit shift and cannot take a port wider than 32
// bits. The vectors are split into bytes here. Every port is 8 bits or less because Verilator
// lists ports grouped by storage width, and only one group keeps the declared order. Ranges
// ascend. The shim's most-significant-first order gives d_cosim pin k as din[k] and dout[k].

/* verilator lint_off ASCRANGE */
module adpll_cosim_bytes (
  input  logic [0:7] din_0,
  input  logic [0:7] din_1,
  input  logic [0:7] din_2,
  input  logic [0:7] din_3,
  input  logic [0:7] din_4,
  input  logic [0:0] din_5,
  output logic [0:7] dout_0,
  output logic [0:7] dout_1,
  output logic [0:7] dout_2,
  output logic [0:7] dout_3,
  output logic [0:7] dout_4,
  output logic [0:7] dout_5,
  output logic [0:7] dout_6,
  output logic [0:7] dout_7,
  output logic [0:7] dout_8,
  output logic [0:7] dout_9,
  output logic [0:7] dout_10,
  output logic [0:7] dout_11,
  output logic [0:7] dout_12,
  output logic [0:7] dout_13,
  output logic [0:7] dout_14,
  output logic [0:7] dout_15,
  output logic [0:7] dout_16,
  output logic [0:7] dout_17,
  output logic [0:7] dout_18,
  output logic [0:7] dout_19,
  output logic [0:7] dout_20,
  output logic [0:7] dout_21,
  output logic [0:7] dout_22,
  output logic [0:3] dout_23
);
/* verilator lint_on ASCRANGE */

  logic [40:0]  din;
  logic [187:0] dout;

  // Pin order
  always_comb begin
    for (int bit_index = 0; bit_index < 8; bit_index++) din[bit_index] = din_0[bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) din[8 + bit_index] = din_1[bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) din[16 + bit_index] = din_2[bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) din[24 + bit_index] = din_3[bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) din[32 + bit_index] = din_4[bit_index];
    for (int bit_index = 0; bit_index < 1; bit_index++) din[40 + bit_index] = din_5[bit_index];
  end

  always_comb begin
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_0[bit_index] = dout[bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_1[bit_index] = dout[8 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_2[bit_index] = dout[16 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_3[bit_index] = dout[24 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_4[bit_index] = dout[32 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_5[bit_index] = dout[40 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_6[bit_index] = dout[48 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_7[bit_index] = dout[56 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_8[bit_index] = dout[64 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_9[bit_index] = dout[72 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_10[bit_index] = dout[80 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_11[bit_index] = dout[88 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_12[bit_index] = dout[96 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_13[bit_index] = dout[104 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_14[bit_index] = dout[112 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_15[bit_index] = dout[120 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_16[bit_index] = dout[128 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_17[bit_index] = dout[136 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_18[bit_index] = dout[144 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_19[bit_index] = dout[152 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_20[bit_index] = dout[160 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_21[bit_index] = dout[168 + bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++) dout_22[bit_index] = dout[176 + bit_index];
    for (int bit_index = 0; bit_index < 4; bit_index++) dout_23[bit_index] = dout[184 + bit_index];
  end

  adpll_cosim wrapped (
    .din  (din),
    .dout (dout)
  );

endmodule
