# Dither trim window one sample long

The window end compared the registered sweep sum, which reaches 8 codes one sample after the sample that completes it. A window near an eighth lasted 4097 samples in place of 4096. The end now compares the sum including the current sample. tests/test_logic_dither.py checks that the trim steps exactly 4096 cycles apart at 10.375 + 2^-12.
