# Spacing bench: codes from the DCO lock search land off target

The codes that the DCO bench's lock search returned for 3.6 GHz at ss ran the ring at 3.609 GHz
on the spacing deck, about two fine steps high. The search loads the taps and ring nodes with
stand-in devices, while the spacing deck carries the real TDC and reference buffer.

The spacing bench now measures the frequency of its own nominal run and moves the fine code once
by the error over the measured fine step, then reruns the nominal case. The ss run then sat at
3.600 GHz. The codes are fixed before any mismatch seed runs, so the figure stays untrimmed.
