* ------------------------------------------------------------------------------------------------
* ref_buffer.sp
* Reference clock buffer, four inverters
* ------------------------------------------------------------------------------------------------

* Junction geometry is per device, 5.0e-16 m^2 and 5.0e-8 m per fin (27 nm pitch by 18.5 nm of
* diffusion), because the model sees no junction capacitance without it

.subckt ref_buffer ref_in ref_clk vdd vss

* first stage
np1    n1      ref_in vdd vdd pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ small load on the 50 ohm source
nn1    n1      ref_in vss vss nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07

* taper by about three
np2    n2      n1     vdd vdd pmos_lvt l=20n nfin=5  asej=2.5e-15 adej=2.5e-15 psej=2.5e-07 pdej=2.5e-07
nn2    n2      n1     vss vss nmos_lvt l=20n nfin=5  asej=2.5e-15 adej=2.5e-15 psej=2.5e-07 pdej=2.5e-07
np3    n3      n2     vdd vdd pmos_lvt l=20n nfin=14 asej=7.0e-15 adej=7.0e-15 psej=7.0e-07 pdej=7.0e-07
nn3    n3      n2     vss vss nmos_lvt l=20n nfin=14 asej=7.0e-15 adej=7.0e-15 psej=7.0e-07 pdej=7.0e-07

* output stage
np4    ref_clk n3     vdd vdd pmos_lvt l=20n nfin=40 asej=2.0e-14 adej=2.0e-14 psej=2.0e-06 pdej=2.0e-06  $ 14 sampler clocks of 4.5 fF and the 5 fF logic root
nn4    ref_clk n3     vss vss nmos_lvt l=20n nfin=40 asej=2.0e-14 adej=2.0e-14 psej=2.0e-06 pdej=2.0e-06

* local net loads
cn1_w  n1      vss {0.15f*cscale*wscale}
cn2_w  n2      vss {0.15f*cscale*wscale}
cn3_w  n3      vss {0.15f*cscale*wscale}
.ends ref_buffer
