* ------------------------------------------------------------------------------------------------
* dither_delay.sp
* Reference dither delay, eight trimmed steps
* ------------------------------------------------------------------------------------------------

* Junction geometry is given per device as nfin times 5.0e-16 m^2 and 5.0e-8 m, one fin being
* 27 nm of pitch by 18.5 nm of diffusion. BSIM-CMG sees no junction capacitance without it.

.subckt dither_delay in out d0 d1 d2 t0 t1 t2 t3 vdd vss

* input pair
npa    a   in   vdd vdd pmos_lvt l=20n nfin=3   asej=1.50e-15 adej=1.50e-15 psej=1.50e-07 pdej=1.50e-07  $ small load on the pad
nna    a   in   vss vss nmos_lvt l=20n nfin=3   asej=1.50e-15 adej=1.50e-15 psej=1.50e-07 pdej=1.50e-07
npb    b   a    vdd vdd pmos_lvt l=20n nfin=10  asej=5.00e-15 adej=5.00e-15 psej=5.00e-07 pdej=5.00e-07  $ sharp edge keeps the steps off the pad edge
nnb    b   a    vss vss nmos_lvt l=20n nfin=10  asej=5.00e-15 adej=5.00e-15 psej=5.00e-07 pdej=5.00e-07

* starved stage, every leg two high
npx    x   b    vdd vdd pmos_lvt l=20n nfin=24  asej=1.20e-14 adej=1.20e-14 psej=1.20e-06 pdej=1.20e-06  $ restores x well inside the low half period
nnx    x   b    sx  vss nmos_lvt l=20n nfin=22  asej=1.10e-14 adej=1.10e-14 psej=1.10e-06 pdej=1.10e-06  $ 22 units, the trim spans 37 to 22 units
nnsx   sx  vdd  vss vss nmos_lvt l=20n nfin=22  asej=1.10e-14 adej=1.10e-14 psej=1.10e-06 pdej=1.10e-06
nnx0   x   b    s0  vss nmos_lvt l=20n nfin=1   asej=5.00e-16 adej=5.00e-16 psej=5.00e-08 pdej=5.00e-08  $ one unit, a trim code moves the step 2.8 to 4.4%
nns0   s0  tb0  vss vss nmos_lvt l=20n nfin=1   asej=5.00e-16 adej=5.00e-16 psej=5.00e-08 pdej=5.00e-08
nnx1   x   b    s1  vss nmos_lvt l=20n nfin=2   asej=1.00e-15 adej=1.00e-15 psej=1.00e-07 pdej=1.00e-07
nns1   s1  tb1  vss vss nmos_lvt l=20n nfin=2   asej=1.00e-15 adej=1.00e-15 psej=1.00e-07 pdej=1.00e-07
nnx2   x   b    s2  vss nmos_lvt l=20n nfin=4   asej=2.00e-15 adej=2.00e-15 psej=2.00e-07 pdej=2.00e-07
nns2   s2  tb2  vss vss nmos_lvt l=20n nfin=4   asej=2.00e-15 adej=2.00e-15 psej=2.00e-07 pdej=2.00e-07
nnx3   x   b    s3  vss nmos_lvt l=20n nfin=8   asej=4.00e-15 adej=4.00e-15 psej=4.00e-07 pdej=4.00e-07
nns3   s3  tb3  vss vss nmos_lvt l=20n nfin=8   asej=4.00e-15 adej=4.00e-15 psej=4.00e-07 pdej=4.00e-07

* trim inverters, a leg is on while its bit is low
nptb0  tb0 t0   vdd vdd pmos_lvt l=20n nfin=1   asej=5.00e-16 adej=5.00e-16 psej=5.00e-08 pdej=5.00e-08  $ static level
nntb0  tb0 t0   vss vss nmos_lvt l=20n nfin=1   asej=5.00e-16 adej=5.00e-16 psej=5.00e-08 pdej=5.00e-08
nptb1  tb1 t1   vdd vdd pmos_lvt l=20n nfin=1   asej=5.00e-16 adej=5.00e-16 psej=5.00e-08 pdej=5.00e-08
nntb1  tb1 t1   vss vss nmos_lvt l=20n nfin=1   asej=5.00e-16 adej=5.00e-16 psej=5.00e-08 pdej=5.00e-08
nptb2  tb2 t2   vdd vdd pmos_lvt l=20n nfin=1   asej=5.00e-16 adej=5.00e-16 psej=5.00e-08 pdej=5.00e-08
nntb2  tb2 t2   vss vss nmos_lvt l=20n nfin=1   asej=5.00e-16 adej=5.00e-16 psej=5.00e-08 pdej=5.00e-08
nptb3  tb3 t3   vdd vdd pmos_lvt l=20n nfin=1   asej=5.00e-16 adej=5.00e-16 psej=5.00e-08 pdej=5.00e-08
nntb3  tb3 t3   vss vss nmos_lvt l=20n nfin=1   asej=5.00e-16 adej=5.00e-16 psej=5.00e-08 pdej=5.00e-08

* code inverters, c low switches its varactor on
npc0   c0  d0   vdd vdd pmos_lvt l=20n nfin=16  asej=8.00e-15 adej=8.00e-15 psej=8.00e-07 pdej=8.00e-07  $ restores c well inside a reference period
nnc0   c0  d0   vss vss nmos_lvt l=20n nfin=16  asej=8.00e-15 adej=8.00e-15 psej=8.00e-07 pdej=8.00e-07
npc1   c1  d1   vdd vdd pmos_lvt l=20n nfin=32  asej=1.60e-14 adej=1.60e-14 psej=1.60e-06 pdej=1.60e-06
nnc1   c1  d1   vss vss nmos_lvt l=20n nfin=32  asej=1.60e-14 adej=1.60e-14 psej=1.60e-06 pdej=1.60e-06
npc2   c2  d2   vdd vdd pmos_lvt l=20n nfin=64  asej=3.20e-14 adej=3.20e-14 psej=3.20e-06 pdej=3.20e-06
nnc2   c2  d2   vss vss nmos_lvt l=20n nfin=64  asej=3.20e-14 adej=3.20e-14 psej=3.20e-06 pdej=3.20e-06

* varactors on x, binary weighted
nvar0  c0  x    c0  vss nmos_lvt l=20n nfin=175 asej=8.75e-14 adej=8.75e-14 psej=8.75e-06 pdej=8.75e-06  $ about 3.6 ps a code at trim 8 and tt
nvar1  c1  x    c1  vss nmos_lvt l=20n nfin=350 asej=1.75e-13 adej=1.75e-13 psej=1.75e-05 pdej=1.75e-05
nvar2  c2  x    c2  vss nmos_lvt l=20n nfin=700 asej=3.50e-13 adej=3.50e-13 psej=3.50e-05 pdej=3.50e-05

* code net hold
cc0    c0  vss {100f*cscale}  $ ten times the varactor, holds c through the x edge and slows a change
cc1    c1  vss {200f*cscale}
cc2    c2  vss {400f*cscale}

* output
npo    out x    vdd vdd pmos_lvt l=20n nfin=4   asej=2.00e-15 adej=2.00e-15 psej=2.00e-07 pdej=2.00e-07  $ drives the reference buffer input
nno    out x    vss vss nmos_lvt l=20n nfin=4   asej=2.00e-15 adej=2.00e-15 psej=2.00e-07 pdej=2.00e-07

* local net loads
ca_w    a   vss {0.15f*cscale*wscale}
cb_w    b   vss {0.15f*cscale*wscale}
cx_w    x   vss {0.15f*cscale*wscale}
csx_w   sx  vss {0.15f*cscale*wscale}
cs0_w   s0  vss {0.15f*cscale*wscale}
cs1_w   s1  vss {0.15f*cscale*wscale}
cs2_w   s2  vss {0.15f*cscale*wscale}
cs3_w   s3  vss {0.15f*cscale*wscale}
ctb0_w  tb0 vss {0.15f*cscale*wscale}
ctb1_w  tb1 vss {0.15f*cscale*wscale}
ctb2_w  tb2 vss {0.15f*cscale*wscale}
ctb3_w  tb3 vss {0.15f*cscale*wscale}
cc0_w   c0  vss {0.15f*cscale*wscale}
cc1_w   c1  vss {0.15f*cscale*wscale}
cc2_w   c2  vss {0.15f*cscale*wscale}
.ends dither_delay
