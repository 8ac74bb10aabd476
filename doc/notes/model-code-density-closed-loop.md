# Code widths cannot be learnt from the locked loop's code density

The first model of code-width learning counted the TDC's fine codes over 8192 cycles of the
locked loop at N = 9 + 2^-9, with phases 4 to 7 all 5 ps late at 3.6 GHz. Every code was hit
within 1% of an eighth of the time, and the learnt corrections were all zero. The loop tracks
the error pattern of the thresholds, because a near-integer word sweeps it at a beat far inside
the bandwidth. The decoded phase then follows the reference. The codes come out evenly
whatever their widths, and the true phase carries the error as the spur.

The widths are now learnt with the loop open. The DCO is held 5 fine codes off its lock code for
4096 reference cycles. Its phase sweeps the period evenly against the reference, and each
code is hit in proportion to its width. The corrections are fixed from then on. With them, the
5 ps case falls from -28.5 dBc to -36.6 dBc in the model.
