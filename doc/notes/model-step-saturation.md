# Linear loop against the bit-true filter

The first comparison of the linear loop's step response with the bit-true loop filter model used
a step of 2 periods at G = 480. The proportional term alone asked for 86 fine codes below the
start code of 64, so the code clamped at 0 and the two responses differed by 2.7% of the step.
At G = 100 and a step of 0.3 periods, the integer fine code (a hundredth of a period per cycle)
was as coarse as the response itself.

The test now steps 1 period at G = 400 and 480, which keeps the code inside 0 to 128. The
responses then agree within 0.34% rms, while a loop gain of twice the true one or a pipeline of
0 or 2 cycles is off by more than 0.9%.
