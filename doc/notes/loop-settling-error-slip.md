# Logic error slip in a long settling run

A settling run at tt of 120 tracked cycles held its error within 5 ps from cycle 20 on, and at tracked cycle 109 the logic's e fell by 124/128 of a period in one cycle while the waveform error stayed at -1.3 ps. The fine code stepped from 77 to 89, the loop left lock, and the last window read +25 ps with a count error of 0.62 period. At that edge the divider edge lay 0.83 period before the sampling instant. The TDC word decoded offline from the captured samples and counts matched the waveform within an eighth there and on the cycles either side, and the divider counted every modulus the logic presented. The word less e, which is the logic's accumulated ratio error, stepped by 124 sixteenths of an eighth at that edge while the presented moduli stayed at 10. The slip therefore lies in that accumulated error. The committed logic library did the same on the same deck. A run whose register writes started 20 cycles later ran 120 tracked cycles without a slip. The slip depends on the start and is not tied to a cycle count.

The cause is not yet found. The settling run now tracks 80 cycles first, as the whole loop does, and 200 only when those have not settled.
