# DCO slowed by its junction capacitance

The DCO was sized with no junction geometry on its devices, so BSIM-CMG gave its drains no
junction capacitance. Once every device carried nfin times 5.0e-16 m^2 and 5.0e-8 m, band 0 at
fine 0 fell from 5.505 to 4.651 GHz at ss, below the 4.8 GHz that range_high needs. Band 31 at
fine 128 ran at 3.147 GHz at ff.

The cause is the drain junctions of the ring and latch devices. Each ring node carries the drains
of two 448-fin and two 336-fin devices, which add tens of femtofarads to a node of a few hundred.

The fixed load was re-centred from 90 fF to 68 fF on each node. Single-point runs of band 0 at
ss gave 5.123 GHz at 66 fF and 5.257 GHz at 60 fF, so 68 fF places band 0 near 5.08 GHz, about
5% over 4.8 GHz. Band 31 at fine 128 then ran at 3.204 GHz at ff, 11% under 3.6 GHz. Only the
fixed load moved, so the low end keeps more margin than the high end. The bench figures are in
the DCO datasheet.
