# Impulse sensitivity printed per fC in rad/pC

The model bench keeps Γ / q_max in rad/C and printed it times 1e-15 as isf_rms_per_fc
(0.000918 at tt), while the documents read the figure as 0.918 rad/fC. The kicks of 10 fC move
the phase by about 9 mrad, so the figure is 0.918 rad/pC. The bench now prints isf_rms_per_pc and
isf_mean_per_pc in rad/pC (0.918 and 0.125 at tt in the run supply-model-tt-8ae3f78), and the
Phase-domain model document gives both in rad/pC. No figure of the jitter changed, because the
model uses the value in rad/C.
