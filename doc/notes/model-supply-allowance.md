# Supply allowance from an ideal high-pass

The DCO datasheet took the loop as an ideal high-pass at 8 MHz and allowed about 10 nV/√Hz of
white supply noise and a 40 µV tone. The datasheet's table came from a script outside the
model, which used the model's loop transfer but a sensitivity of 10.26 MHz/mV measured near
4.8 GHz, while the jitter row is set at 4.15625 GHz.

The loop's error transfer, with the logic's gains and its latency of 3.5 reference cycles, is no
high-pass at its bandwidth. It leaves 61.7% of the supply's phase power from 10 kHz to 100 MHz
below 8 MHz and peaks at 2.1 dB near 16 MHz. Against the same sensitivity and the same jitter
room, an ideal 8 MHz high-pass allows about twice the white density that the loop does.

Supply noise is now a source of the model, and the model bench prints the allowance at tt
from its own loop transfer and from a sensitivity it measures at the jitter target's codes
(9.11 MHz/mV at band 9, fine 77, in the run supply-model-tt-8ae3f78, model with parameters from
the schematic). The white allowance is 19.6 nV/√Hz and the least tone 31.8 µV at 2.18 MHz. The
script was removed. tests/test_model_supply.py holds a loop with no high-pass, an ideal
high-pass, no latency and a doubled sensitivity, and each moves the allowance by its expected
factor.
