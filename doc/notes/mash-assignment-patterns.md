# Modulator reset patterns in Icarus and slang

The first version of rtl/ncmash.sv cleared its arrays with `'{default: ...}` patterns. Icarus 13 stopped with a syntax error on every one, and Yosys read_slang refused the nested pattern on a two-dimensional array of single bits. The arrays are now cleared element by element in loops.

read_slang also refused an always_ff block whose for loop enclosed the `if (!rst_n)` test, because it expects the asynchronous reset as the outermost if-else. The loop now sits inside each branch. Icarus, Verilator and read_slang accept the file as it stands.
