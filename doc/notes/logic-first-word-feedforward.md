# Feed-forward of the first word

word_sync took each step from the previous launched word, which reset to 10.0. The first word written, with band and fine preset for it (10.365625, for example), therefore launched a false step of 0.366 periods a cycle, about 50 codes at tt. It was dropped only because it fell due before tracking began, and once steps were applied in every state it would have landed.

Steps are now taken from the word that the codes were last set for. That reference is reloaded every cycle before the loop runs (IDLE, FAILED, search and normalisation), at the end of a calibration, and on any band, fine or gain write, which also cancels a step still on its way. tests/test_logic_loop.py starts at 11.9375 with the start written at once and 20 cycles after the word.
