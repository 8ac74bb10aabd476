# Output buffer: duty cycle low at ss

Failure. The first output buffer (equal n and p fins, weak cross-coupling at two inner stages
only) gave a duty cycle of 47.6% on both outputs at ss, an error of 2.4% against the 5% limit,
while tt and ff were within 0.8%. Doubling the inner cross-coupling moved it only to 48.0%.

Cause. Most of the error came from the output stage, whose p devices are relatively weak at ss
and charge the 20 fF load more slowly than the n devices discharge it (49.7% at its input, 48.0%
at its output). Both sides erred alike, so cross-coupling the inner stages could not help.

Fix. The output p devices were widened from 16 to 20 fins, and a third inverter pair ties
out_p to out_n. The output bench then gave an error of 0.41% at tt, 0.03% at ss and 0.46% at ff.
