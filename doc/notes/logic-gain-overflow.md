# Gain register overflow

G was held in Q8.4, so it could not exceed 255.9 codes per period per reference cycle. At ff and 3.6 GHz the fine step is 1.18 MHz and G is 339, so the loop gain would have been 25% low and more. G is now Q9.3 in the same 12 bits, 50 to 511, and the filter's products shift by 14 in place of 15. Calibration rejects a measured G outside that range. tests/test_logic_filter_model.py checks a proportional step at G = 339 and tests/test_logic_registers.py the read-back of 511.
