# Modulator bench speed in Icarus

With the twelve adders written as one always_ff loop over two-dimensional arrays and the word delay as an array of words, Icarus took 55 s for the 2^20-cycle run. Writing the output file cost almost nothing. Giving each adder its own register inside a generate block, and holding the word delay in one packed vector, cut the time per cycle by more than half with identical output. The whole default stimulus of 1.12 million cycles now takes 29 s in vvp, so the bench fits well inside its 3-minute budget.
