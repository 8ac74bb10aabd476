# Unsigned fine preset in calibration

The first cold start at 9.375 failed calibration although band 29 could reach the target at code 25. The preset sum added an unsigned parameter term to a signed product, so SystemVerilog evaluated the whole expression unsigned, the arithmetic shift became a logical one, and a preset below code 32 read as a huge positive value. The parameter term is now cast to signed. The cold-start test runs 9.375, where the preset lies below code 32, as well as 10.375 and 12.0.
