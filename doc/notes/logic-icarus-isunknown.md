# $isunknown in the decode testbench

The decode testbench stopped on its first vector with an unknown-input error, although every input printed as a known value. In Icarus 13, after `$fscanf` has written the four inputs, `$isunknown` of their concatenation returns 1 while `$isunknown` of each one returns 0. A ten-line testbench reproduces it. The check was changed to compare the reduction XOR of the inputs with x using `===`, which stops on a z input and passes known ones. No RTL uses `$isunknown`.
