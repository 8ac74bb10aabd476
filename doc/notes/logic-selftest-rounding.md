# Self-test rounded to whole eighths

The self-test result was rounded to whole eighths at the end of the window. The phase at each end of the window is read to an eighth. The count already carried up to one eighth of error, and the rounding added up to half an eighth more. At 10.490625 with the DCO 0.005 periods a cycle fast, where the true count over 32 cycles is 1.28 eighths, the result read 0 for some window starts, 1.28 eighths wrong against a limit of one. The result is now Q11.4 eighths, rounded to a sixteenth. The error is below one eighth plus a thirty-second. tests/test_logic_selftest.py keeps that case over 7 window starts.
