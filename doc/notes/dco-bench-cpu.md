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

## One period from a ph0 rise

The last CI run still gave 4.2, 4.8, 4.75, 4.8 and 3.9 CPU-minutes at the five points, against
an aim of 3. The tuning table took about 85% of a point, and every table point ran for one
guessed period of settling and three guessed periods of counting with a margin of 8%, that is
4.26 periods. Almost every time point was set by the maximum step (231 time points for 213
steps of band 0 at tt, about 3.9 Newton iterations each).

Each point now settles for 0.2 ns, then times one period of ph0 from the first rise of
ph0 - ph4, and checks that the two half periods agree within 5%. Its stop allows for two
guessed periods after settling. The two ends of the range, which only plan the table, settle
for 0.2 ns too and run band 0 at 3 ps and band 31 at 8 ps instead of 1.5 and 4 ps. The power
point shares one deck with the four supply points. A period that starts on a ph4 rise reads
long while the half periods ring after the preset, and the versions that counted from any
crossing failed or moved band 0 at ss by 0.24% (see the note on periods that start on a ph4
rise).

The runs `signoff sim -j 1 signoff/adpll.toml dco --corner ss`, and `--corner tt --at temp=25
--at wscale=1` and `--corner ff --at temp=-40 --at wscale=1`, gave the figures below on the
schematic, before (from the previous commit) and after (build/signoff/new9-dco-CORNER). Every
run shared a machine that ran about ten processes on eight cores, which inflates the CPU. The
maximum-step slots of the decks (stop time over maximum step, summed) do not depend on the
load, and the last column scales the CPU of the last CI run by them.

| Point | CPU before (min) | CPU after (min) | Slots | f_min_ghz | f_max_ghz | overlap_pct | CI CPU scaled (min) |
|---|---|---|---|---|---|---|---|
| tt | 3.9 | 3.4 | 21994 to 13672 | 1.77905 to 1.77906 | 7.5716 to 7.5686 | 46.65 to 46.75 | 2.6 |
| ss | 4.6 | 3.0 | 26986 to 15514 | 1.00361 to 1.00362 | 5.0713 to 5.0685 | 46.19 to 45.95 | 2.8 |
| ss, -40 C | 5.3 | 3.5 | 24359 to 14395 | 1.23265 to 1.23267 | 6.3800 to 6.3739 | 46.10 to 46.08 | 2.8 |
| ss, wscale 2 | 5.0 | 3.1 | 27045 to 15542 | 1.00349 to 1.00350 | 5.0116 to 5.0087 | 39.10 to 39.14 | 2.8 |
| ff | 4.4 | 2.9 | 19604 to 13612 | 3.20364 to 3.20361 | 10.7963 to 10.7935 | 47.40 to 47.14 | 2.7 |

Band 0 moved by 0.1% at most (ss at -40 C), which is 0.4% of its margin there, and by 2.8 MHz
with doubled wires, 1.3% of the margin of range_high_wire2. The least overlap moved by 0.26
points at most, 1.2% of its margin. The fine steps moved by 0.22% at most and the power by 0.1%.
The supply slopes moved by up to 1.5% (8.25 to 8.37 MHz/mV near 3.6 GHz at ss), because the
supply points now settle for 0.2 ns instead of one and a half periods.
