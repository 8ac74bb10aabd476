# DCO bench CPU in the band table

The DCO bench took 3.7 to 6.5 CPU-minutes a point, 26.5 over its five points (tt, ss, ss at
-40 C, ss with doubled wires, ff). Almost all of it is the band table of 64 points, and the
number of time points of a point is its stop time over its maximum step. The 4 ps cap of the
slow-point note held every point below 5 GHz at 4 ps. Band 31 near 1 GHz at ss ran at 190
steps a cycle and took about 1150 time points against 250 for band 0. At ss the table held 46452
of the bench's 50600 time points. trtol is the default 7 in these decks, because they hold no
XSPICE device, and the logs carry no trtol message.

The table now plans its own points. Points guessed below 2.5 GHz cap their step at 8 ps, which
still leaves 50 to 100 steps a cycle, and faster points keep the 4 ps cap. The fine steps and
band 0 are taken as before. Every table point starts counting one guessed period after the preset
instead of one and a half. The lock search and the power and supply points keep the plan of the
DCO search code. A larger step costs more Newton iterations a time point. The CPU fell less
than the time points. The 16 ps step that stopped at ss and -40 C is twice the new cap, and ss at
-40 C ran to the end with it.

A first version capped every table point at 8 ps. Points from 2.5 to 5 GHz took 50 steps a
cycle instead of 4 ps. At ff, where most points lie there, it saved no CPU and moved the least
band overlap from 47.40 to 46.87%. The 4 ps cap was kept above 2.5 GHz.

The runs `signoff sim -j 1 signoff/adpll.toml dco --corner ss --out build/signoff/trim-dco3-ss`,
and the same with `--corner tt --at wscale=1` (trim-dco3-tt) and `--corner ff --at wscale=1`
(trim-dco3-ff), gave the figures below against the runs before, on the schematic. Every point of
the tuning table moved by 0.4% at most.

| Point | CPU before (min) | CPU after (min) | f_min_ghz | f_max_ghz | overlap_pct |
|---|---|---|---|---|---|
| tt | 4.6 | 3.5 | 1.7804 to 1.7791 | 7.5716, unchanged | 46.68 to 46.65 |
| ss | 6.1 | 4.1 | 1.0038 to 1.0036 | 5.0713, unchanged | 46.12 to 46.19 |
| ss, -40 C | 5.7 | 3.7 | 1.2331 to 1.2327 | 6.3800, unchanged | 46.11 to 46.10 |
| ss, wscale 2 | 6.5 | 4.6 | 1.0037 to 1.0035 | 5.0116, unchanged | 39.09 to 39.10 |
| ff | 3.7 | 3.5 | 3.2036, unchanged | 10.796, unchanged | 47.40, unchanged |

The fine steps moved by 1.8% at most (ff, 2.113 to 2.150 MHz), which the shorter settling
explains, and the power and supply figures by 0.2% at most. The CPU before is that of the last CI
run. The runs here shared the machine with other work, and ff read 3.0 minutes before the change
in an earlier run of the same kind.
