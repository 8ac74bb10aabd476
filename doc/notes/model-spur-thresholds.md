# Fractional spur set by the TDC thresholds

The first spur sweep with the thresholds of mismatch seeds 1 to 10 gave -29.8 dBc at ss, which
missed the -30 dBc row, and -30.1 dBc at tt. The dither steps were then exactly a 64th of the
period. The worst spur lies 2^-9 from an integer word, at the 781 kHz beat that sweeps the
thresholds, and comes from seeds whose ring spacing holds several nodes late together by 2.5 to
4.5 ps (seeds 4 and 6). The dither spans one code only. It leaves an error pattern that
spans the period, and the loop passes it at a beat inside its bandwidth.

With the dither delay's own steps, at the trim the logic learns, the sweep gives -30.7, -30.6
and -31.3 dBc at tt, ss and ff, which meets the row by 0.6 to 1.3 dB. Learning the eight code
widths with the loop open and correcting the word gives -33.4, -33.1 and -33.8 dBc in the
model. The logic does not learn the widths yet. The stretch row of -35 dBc needs more than the
widths, because with ideal thresholds the eight dither steps and the integer fine code alone
leave -34 to -42 dBc.
