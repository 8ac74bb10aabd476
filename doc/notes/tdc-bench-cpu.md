# TDC word bench CPU

The word bench took 12.2 to 19.1 CPU-minutes a point, 59.5 over tt, ss, ss with doubled wires and
ff, against a budget of about 30. Nearly all of it is the deck of the five blocks, whose time
points follow the maximum step. The sweeps of the last tt run held 5260 and 6843 time points for
22.9 and 30.5 ns at 4.8 ps, and the ff sweeps 8117 and 10657 at 3 ps. trtol is the
default 7, because the decks hold no XSPICE device, and the logs carry no trtol message. The
truncation error never shortens a step. The deck holds 893 transistors (DCO 217, divider 227,
TDC 377, output buffer 28, reference buffer 8, bench loads 36) and costs about 41 ms a time point
at tt with four Newton iterations each. The DCO-only decks of the lock searches cost about 8 ms a
time point.

At tt the bench spent its time as listed below, in time points.

| Run | Deck | Before | After |
|---|---|---|---|
| Range ends of the lock search | DCO | 2630 twice | 2630 once |
| Rest of the two lock searches | DCO | 5854 | 5854 |
| Ring run of the counter at band 0 | DCO | 1239 | none |
| Probes | five blocks | 683 twice | 683 twice |
| Sweeps at 4.8 and 3.6 GHz | five blocks | 5260 and 6843 | 3989 and 5182 |
| Counter run at band 0 | five blocks | 2364 | 2365 |

The bench now changes five things.

1. One run of the tuning-range ends serves both lock searches and the counter run. Band 0 at fine
   code 0 is the first end, run with the same probe step. The counter run takes its frequency
   from it instead of running the same point again.
2. The output buffer only loads the taps in this bench. Its first-stage inverter (two fins on
   each of clk0 and clk4) stands in for it. The divider stays, because the word needs div_clk.
3. The divider runs evenly from its second edge (0.26 ns at 4.8 GHz and 0.33 ns at 3.6 GHz at tt,
   nine ring periods before the next). The sweep starts on the earliest divider edge that puts
   its first reference edge after 1 ns, instead of three periods after the probe's last divider
   edge near 3 ns. That saves about 2.5 ns of start-up a sweep.
4. The ten evenly stepped edges visited every fine code, two of them twice, but only four
   positions within a code (about 0.12, 0.37, 0.62 and 0.88 of an eighth). Eight edges placed
   from a PWL source now visit every fine code and every whole-period offset from 3 to -4 once,
   at eight positions within a code, and the ends lie at ±3.79 periods.
5. ss runs at 6 ps. At ss the samplers regenerate 2.3 times slower than at ff, where 3 ps is
   safe and 4.8 ps is not.

A tighter truncation test does not make 4.8 ps safe at ff at less cost. The ff sweep that stopped
with the nan at 17.74 ns ran to the end with trtol = 1, but took 8430 time points against 8117 at
3 ps, and with trtol = 3 it stopped with the nan at 9.19 ns. ff therefore keeps its 3 ps step,
and it stays the costliest point.

The table below compares the last runs before the change (the CPU of the last CI run, and the
figures of build/signoff/h8-tt, h8-ss and h8-ff and, for doubled wires, of the run before the
counter run was added) with
`signoff sim -j 1 signoff/adpll.toml tdc --corner tt --at wscale=1 --out build/signoff/trim-tdc-tt8`,
the same at ff (trim-tdc-ff) and `--corner ss --out build/signoff/trim-tdc-ss`, on the schematic.

| Point | CPU before (min) | CPU after (min) | error_lsb before, 4.8 / 3.6 GHz | error_lsb after, 4.8 / 3.6 GHz |
|---|---|---|---|---|
| tt | 12.7 | 9.3 | 0.50 / 0.42 | 0.46 / 0.42 |
| ss | 12.2 | 8.0 | 0.42 / 0.47 | 0.39 / 0.45 |
| ss, wscale 2 | 15.5 | 8.4 | 0.43 / 0.41 | 0.43 / 0.42 |
| ff | 19.1 | 15.7 | 0.42 / 0.41 | 0.42 / 0.43 |

The word error moved by up to 0.05 eighths. A word error near half an eighth belongs to an edge
near a code boundary, and the judged positions moved by a few hundredths of a period. This is
the tolerance to expect of any change of the sweep. The counter delays stayed within 0.01 eighths
and the counter runs gave the same counts. The sampling delay moved by up to 2.3 ps (18.75 to
16.5 ps at ss and 4.8 GHz), because eight edges bound the widest agreeing range of delays less
tightly than ten. No run stopped and no word was invalid. With the whole bench at 41.4
CPU-minutes, ff alone stays over 10 minutes at 3 ps.
