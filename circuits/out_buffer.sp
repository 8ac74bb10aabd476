* ------------------------------------------------------------------------------------------------
* out_buffer.sp
* Differential output clock buffer, cross-coupled chains
* ------------------------------------------------------------------------------------------------

* Junction geometry is given per device as nfin times 5.0e-16 m^2 and 5.0e-8 m, one fin being
* 27 nm of pitch by 18.5 nm of diffusion. BSIM-CMG sees no junction capacitance without it.

.subckt out_buffer in_p in_n out_p out_n vdd vss

* positive chain
npp1   p1      in_p   vdd vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07   $ one tap-buffer load
nnp1   p1      in_p   vss vss nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npp2   p2      p1     vdd vdd pmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07   $ taper of two
nnp2   p2      p1     vss vss nmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07
npp3   p3      p2     vdd vdd pmos_lvt l=20n nfin=8 asej=4.0e-15 adej=4.0e-15 psej=4.0e-07 pdej=4.0e-07   $ taper of two
nnp3   p3      p2     vss vss nmos_lvt l=20n nfin=8 asej=4.0e-15 adej=4.0e-15 psej=4.0e-07 pdej=4.0e-07
npp4   out_p   p3     vdd vdd pmos_lvt l=20n nfin=20 asej=1.0e-14 adej=1.0e-14 psej=1.0e-06 pdej=1.0e-06  $ 20 fF edges near 20 ps, p wider to centre ss
nnp4   out_p   p3     vss vss nmos_lvt l=20n nfin=16 asej=8.0e-15 adej=8.0e-15 psej=8.0e-07 pdej=8.0e-07

* negative chain
npn1   n1      in_n   vdd vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07   $ as the positive chain
nnn1   n1      in_n   vss vss nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npn2   n2      n1     vdd vdd pmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07
nnn2   n2      n1     vss vss nmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07
npn3   n3      n2     vdd vdd pmos_lvt l=20n nfin=8 asej=4.0e-15 adej=4.0e-15 psej=4.0e-07 pdej=4.0e-07
nnn3   n3      n2     vss vss nmos_lvt l=20n nfin=8 asej=4.0e-15 adej=4.0e-15 psej=4.0e-07 pdej=4.0e-07
npn4   out_n   n3     vdd vdd pmos_lvt l=20n nfin=20 asej=1.0e-14 adej=1.0e-14 psej=1.0e-06 pdej=1.0e-06
nnn4   out_n   n3     vss vss nmos_lvt l=20n nfin=16 asej=8.0e-15 adej=8.0e-15 psej=8.0e-07 pdej=8.0e-07

* cross-coupling
* Inverter pairs tie the two sides at the second, third and output stages. Both sides are alike,
* so once they are held complementary their duty cycles can only meet at one half.
npx2   n2      p2     vdd vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ half the stage drive
nnx2   n2      p2     vss vss nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npy2   p2      n2     vdd vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nny2   p2      n2     vss vss nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npx3   n3      p3     vdd vdd pmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07  $ half the stage drive
nnx3   n3      p3     vss vss nmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07
npy3   p3      n3     vdd vdd pmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07
nny3   p3      n3     vss vss nmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07
npx4   out_n   out_p  vdd vdd pmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07  $ a quarter of the stage drive
nnx4   out_n   out_p  vss vss nmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07
npy4   out_p   out_n  vdd vdd pmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07
nny4   out_p   out_n  vss vss nmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07

* local net loads
cp1_w  p1      vss {0.15f*cscale*wscale}
cp2_w  p2      vss {0.15f*cscale*wscale}
cp3_w  p3      vss {0.15f*cscale*wscale}
cn1_w  n1      vss {0.15f*cscale*wscale}
cn2_w  n2      vss {0.15f*cscale*wscale}
cn3_w  n3      vss {0.15f*cscale*wscale}
.ends out_buffer
