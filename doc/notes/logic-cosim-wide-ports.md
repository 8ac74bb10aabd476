# Co-simulation library with wide ports

The first build of the co-simulation library, with adpll_cosim itself as the top, failed in the compile step of vlnggen. The shim that vlnggen compiles reads and writes each port bit with `1 << bit` on an int. A port over 64 bits is a Verilator VlWide, for which vlnggen writes a five-argument VL_DATA line that the shim's macro cannot take. A port of 33 to 64 bits compiles but shifts past bit 31 of an int, so din[40:32] would land on the wrong bits.

The fix is the top adpll_cosim_bytes, whose ports are all 8 bits wide or less. Verilator lists ports grouped by storage width, so every port shares one width to keep the declared order. The ranges ascend, because the shim walks each port from its most significant bit, and this makes d_cosim pin k equal to din[k] and dout[k]. The smoke deck confirms the order.
