# Dither codes one period late in the bench

The first bench run at tt reported trim 15 for both frequencies, a largest step error of 480% and
a smallest step of -12 ps. The delay of code 0 equalled that of code 1 in the run of eight codes.

The code sources changed each level a period late, after the edge that should already have used
it. Every edge was measured with the code of the edge before. The mean step from code 0 to
code 7 then covered only six steps, and the edges of different trims were paired with the wrong
trim.

Each change now follows the rising source edge before the one it serves by 200 ps, as the logic
would change it after ref_clk rises. A test checks the change times of the code sources.
