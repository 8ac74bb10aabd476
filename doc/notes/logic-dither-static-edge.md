# Dither trim learnt wrong on a word at an eighth

The first trim learning closed a window every 1024 samples at any word. In tests/cases/loop_tb.sv at 10.375, where the reference edge stays within one TDC code, the trim ran to 15 from 0 and stayed at 15 from 15, for steps 20% short and 20% long alike. With the edge held within a code, D changes at most once across the eight dither codes. Therefore e after the correction follows d/8 and the sign correlation always shows short steps. At 10.375 + 2^-14 (half a code of sweep a window) the trim settled 8 codes from the best.

A window now closes only after 8 codes of sweep as well as 1024 samples, the sweep being 8 |N - N8| codes a cycle for the eighth N8 nearest the word. At 10.375 + 2^-12 the windows are 4096 samples and the trim reaches 12 to 13 for the short step (best 13) and 5 to 6 for the long one (best 5). A word within 2^-20 of an eighth never closes a window and keeps its trim. tests/test_logic_dither.py checks the hold at 10.375 and the 4096-sample windows.
