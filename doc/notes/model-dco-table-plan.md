# DCO points planned from the default band table move the fine steps

Each DCO point of the model bench runs for a settling time and three crossings planned from a
guess of its frequency. The guesses come from a line in period through the two ends of the
range (band 0 at fine 0 and band 31 at fine 128). The probe runs of those ends cost 28 to 36
CPU-seconds a corner, and the line guesses every band about two bands fast, so band search
moved on twice for every target.

Planning every point from the plant's default band table of the corner instead saved the end
runs and found every band at once. The same design then gave other fine steps, because a point
starts counting a guessed 1.5 periods after its preset and the ring is still settling there.
In the run `signoff sim -j 1 signoff/adpll.toml model --corner tt` (schematic) the fine step at
4.15625 GHz moved from 2.996 to 3.013 MHz, bandwidth_mhz from 6.589 to 6.675, coldstart_us
from 1.53 to 1.41 and relock_us from 0.55 to 0.49. The bandwidth moved by 15% of its margin.

The end runs stay, and every point keeps the plan that the line gives it. The saving that
remains comes from measuring each fine-mid point once. Band search and the band table used to
run fine 64 of the same band with the same plan, and the two runs gave the same crossings to the
last digit.
