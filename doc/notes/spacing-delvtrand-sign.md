# Spacing bench: sign of delvtrand

In the BSIM-CMG build loaded here, a positive `delvtrand` lowers the magnitude of the threshold of
both n and p devices. An `nmos_lvt` with `delvtrand=0.015` draws the same current at a gate voltage
15 mV lower as the plain device does, and the same holds for `pmos_lvt` with the gate voltage
magnitude. The draws are symmetric about zero, so the sign does not change the spacing figure, but
a hand run that expects a raised threshold from a positive value will read the wrong way. The check
is kept as a test of the mismatch rewrite.
