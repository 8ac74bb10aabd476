* ------------------------------------------------------------------------------------------------
* ref_buffer.sp
* Reference clock buffer, four inverters
* ------------------------------------------------------------------------------------------------

.subckt ref_buffer ref_in ref_clk vdd vss

* first stage
np1    n1      ref_in vdd vdd pmos_lvt l=20n nfin=2    $ small load on the 50 ohm source
nn1    n1      ref_in vss vss nmos_lvt l=20n nfin=2

* taper by about three
np2    n2      n1     vdd vdd pmos_lvt l=20n nfin=5
nn2    n2      n1     vss vss nmos_lvt l=20n nfin=5
np3    n3      n2     vdd vdd pmos_lvt l=20n nfin=14
nn3    n3      n2     vss vss nmos_lvt l=20n nfin=14

* output stage
np4    ref_clk n3     vdd vdd pmos_lvt l=20n nfin=40   $ 14 SA-flop clocks and the logic root, near 20 fF
nn4    ref_clk n3     vss vss nmos_lvt l=20n nfin=40

* local net loads
cn1_w  n1      vss {0.15f*cscale*wscale}
cn2_w  n2      vss {0.15f*cscale*wscale}
cn3_w  n3      vss {0.15f*cscale*wscale}
.ends ref_buffer
