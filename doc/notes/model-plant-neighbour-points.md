# Plant refit needs the neighbour bands' ends

The model bench measures fine 0, 64 and 127 of each target band and of the bands either side
of it, and the plant is refitted to all of them. Leaving out fine 0 and 127 of the neighbour
bands would save 10 to 12 DCO points a corner, about 40 CPU-seconds. A band with one point then
keeps the fine step of the default table and is shifted through it.

The lock runs of the logic around such a plant, with the DCO points of the runs
`signoff sim -j 1 signoff/adpll.toml model --corner C` (schematic), moved as follows.

| Points of the neighbour bands | coldstart_us tt, ss, ff | relock_us tt, ss, ff |
|---|---|---|
| fine 0, 64 and 127 (as measured) | 1.53, 1.75, 1.40 | 0.55, 0.80, 0.30 |
| fine 64 alone | 1.52, 1.83, 1.66 | 0.50, 0.83, 0.37 |
| fine 0 and 64 | 1.40, 1.76, 1.58 | 0.49, 0.86, 0.37 |
| fine 64 and 127 | 1.52, 1.87, 1.65 | 0.50, 0.88, 0.37 |

Cold starts search the bands, and the relocks start from a lock point 13 codes from an end, so
both reach into the neighbour bands. The relock at ss, with 0.2 us to spare, moved by up to
0.08 us. Every neighbour band keeps its three points.
