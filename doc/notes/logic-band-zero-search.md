# Band 0 never measured by band search

At ss, every cold start at N = 12.0 and the relock from 12.0 in the model bench never locked, and
the logic's G ended 92% below the plant's. The re-centred DCO did not change this. Band 0 runs
from 5.071 GHz at fine 0 to 4.386 GHz at fine 128 at ss, so 4.8 GHz lies near its fine 46, but
its fine-64 frequency is 4.70 GHz, below the target.

Band search tries band 16, 8, 4, 2 and 1 when every trial is too slow, and band 0 itself is never
a candidate. The nearest band it had counted was band 1, whose fastest code (4.754 GHz) is below
the target. Normalisation in band 1 gave a negative preset, calibration failed, and the sequencer
stopped in FAILED at band 31 with the reset G.

Calibration now counts band 0 at fine 64 after band 1 when band 1 is too slow and the search
limit is 0. The nearest of the counted bands is then chosen as before. Such a search takes one
extra settle and window (68 reference cycles). A manual start never runs calibration, and the
full Icarus traces of three manual starts in tests/cases/loop_tb.sv were identical before and
after the change. tests/test_logic_fastest_band.py runs a cold start at 12.0 on the plant with
the ss tuning of bands 0 to 2, and it failed before the change.
