* ------------------------------------------------------------------------------------------------
* divider.sp
* Extended-range 2/3 chain divider, 4 to 31
* ------------------------------------------------------------------------------------------------

* Junction geometry is given per device as nfin times 5.0e-16 m^2 and 5.0e-8 m, one fin being
* 27 nm of pitch by 18.5 nm of diffusion. BSIM-CMG sees no junction capacitance without it.

* ------------------------------------------------------------------------------------------------
* TSPC positive-edge flop, y and qb brought out for forcing
* ------------------------------------------------------------------------------------------------
.subckt div_tspc d clk q qb y vdd vss w=1 wo=1
npa    a   d   vdd vdd pmos_lvt l=20n nfin={2*w} asej={2*w*5.0e-16} adej={2*w*5.0e-16} psej={2*w*5.0e-8} pdej={2*w*5.0e-8}  $ series pull-up pair, doubled to match one n fin
npx    x   clk a   vdd pmos_lvt l=20n nfin={2*w} asej={2*w*5.0e-16} adej={2*w*5.0e-16} psej={2*w*5.0e-8} pdej={2*w*5.0e-8}  $ in series with npa
nnx    x   d   vss vss nmos_lvt l=20n nfin={w} asej={w*5.0e-16} adej={w*5.0e-16} psej={w*5.0e-8} pdej={w*5.0e-8}            $ single pull-down
npy    y   clk vdd vdd pmos_lvt l=20n nfin={w} asej={w*5.0e-16} adej={w*5.0e-16} psej={w*5.0e-8} pdej={w*5.0e-8}            $ precharge has a whole half period
nny    y   x   b   vss nmos_lvt l=20n nfin={2*w} asej={2*w*5.0e-16} adej={2*w*5.0e-16} psej={2*w*5.0e-8} pdej={2*w*5.0e-8}  $ fast discharge of y ahead of the output stage
nnb    b   clk vss vss nmos_lvt l=20n nfin={2*w} asej={2*w*5.0e-16} adej={2*w*5.0e-16} psej={2*w*5.0e-8} pdej={2*w*5.0e-8}  $ in series with nny
npq    qb  y   vdd vdd pmos_lvt l=20n nfin={w} asej={w*5.0e-16} adej={w*5.0e-16} psej={w*5.0e-8} pdej={w*5.0e-8}            $ single pull-up
nnq    qb  clk c   vss nmos_lvt l=20n nfin={w} asej={w*5.0e-16} adej={w*5.0e-16} psej={w*5.0e-8} pdej={w*5.0e-8}            $ weaker than the y discharge to limit the qb dip
nnc    c   y   vss vss nmos_lvt l=20n nfin={w} asej={w*5.0e-16} adej={w*5.0e-16} psej={w*5.0e-8} pdej={w*5.0e-8}            $ in series with nnq
npo    q   qb  vdd vdd pmos_lvt l=20n nfin={wo} asej={wo*5.0e-16} adej={wo*5.0e-16} psej={wo*5.0e-8} pdej={wo*5.0e-8}       $ output sized by its fan-out (wo)
nno    q   qb  vss vss nmos_lvt l=20n nfin={wo} asej={wo*5.0e-16} adej={wo*5.0e-16} psej={wo*5.0e-8} pdej={wo*5.0e-8}       $ output sized by its fan-out (wo)
ca_w   a   vss {0.15f*cscale*wscale}
cx_w   x   vss {0.15f*cscale*wscale}
cb_w   b   vss {0.15f*cscale*wscale}
cc_w   c   vss {0.15f*cscale*wscale}
.ends div_tspc

* ------------------------------------------------------------------------------------------------
* Static gates
* ------------------------------------------------------------------------------------------------
.subckt div_inv a y vdd vss w=1
npi    y   a   vdd vdd pmos_lvt l=20n nfin={w} asej={w*5.0e-16} adej={w*5.0e-16} psej={w*5.0e-8} pdej={w*5.0e-8}  $ sized by its fan-out (w)
nni    y   a   vss vss nmos_lvt l=20n nfin={w} asej={w*5.0e-16} adej={w*5.0e-16} psej={w*5.0e-8} pdej={w*5.0e-8}  $ sized by its fan-out (w)
.ends div_inv

.subckt div_nor2 a b y vdd vss
npa    s   a   vdd vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ two in series
npb    y   b   s   vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ two in series
nna    y   a   vss vss nmos_lvt l=20n nfin=1 asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08  $ single pull-down
nnb    y   b   vss vss nmos_lvt l=20n nfin=1 asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08  $ single pull-down
cs_w   s   vss {0.15f*cscale*wscale}
.ends div_nor2

* y = not(a + b.c)
.subckt div_aoi21 a b c y vdd vss
npa    s   a   vdd vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ two in series on every pull-up path
npb    y   b   s   vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ two in series
npc    y   c   s   vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ two in series
nna    y   a   vss vss nmos_lvt l=20n nfin=1 asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08  $ single pull-down
nnb    y   b   t   vss nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ two in series
nnc    t   c   vss vss nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ two in series
cs_w   s   vss {0.15f*cscale*wscale}
ct_w   t   vss {0.15f*cscale*wscale}
.ends div_aoi21

* y = not(a + b + c.d)
.subckt div_aoi211 a b c d y vdd vss
npa    s   a   vdd vdd pmos_lvt l=20n nfin=3 asej=1.5e-15 adej=1.5e-15 psej=1.5e-07 pdej=1.5e-07  $ three in series on every pull-up path
npb    u   b   s   vdd pmos_lvt l=20n nfin=3 asej=1.5e-15 adej=1.5e-15 psej=1.5e-07 pdej=1.5e-07  $ three in series
npc    y   c   u   vdd pmos_lvt l=20n nfin=3 asej=1.5e-15 adej=1.5e-15 psej=1.5e-07 pdej=1.5e-07  $ three in series
npd    y   d   u   vdd pmos_lvt l=20n nfin=3 asej=1.5e-15 adej=1.5e-15 psej=1.5e-07 pdej=1.5e-07  $ three in series
nna    y   a   vss vss nmos_lvt l=20n nfin=1 asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08  $ single pull-down
nnb    y   b   vss vss nmos_lvt l=20n nfin=1 asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08  $ single pull-down
nnc    y   c   t   vss nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ two in series
nnd    t   d   vss vss nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ two in series
cs_w   s   vss {0.15f*cscale*wscale}
cu_w   u   vss {0.15f*cscale*wscale}
ct_w   t   vss {0.15f*cscale*wscale}
.ends div_aoi211

* ------------------------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------------------------
.subckt divider clk0 clk4 m0 m1 m2 m3 m4 m5 restart div_clk vdd vss

* restart retime on clk4
xrst    restart clk4 rst rst_qb rst_y vdd vss div_tspc w=1 wo=2    $ rst drives five gates
xrstb   rst rstb vdd vss div_inv w=2                               $ rstb drives three gates

* cell 0, clocked by the DCO
xdt0    t0 rst mod0 r0 dt0 vdd vss div_aoi211
xdm0    mod1_b t0_b dm0 vdd vss div_nor2
xft0    dt0 clk0 t0 t0_b t0_y vdd vss div_tspc w=2 wo=3            $ t0 clocks cell 1
xfm0    dm0 clk0 mod0 mod0_b mod0_y vdd vss div_tspc w=2 wo=1      $ full DCO rate, one gate load

* cell 1
xdt1    t1 mod1 r1 dt1 vdd vss div_aoi21
xdm1    mod2_b t1_b dm1 vdd vss div_nor2
xft1    dt1 t0 t1 t1_b t1_y vdd vss div_tspc w=1 wo=2              $ t1 clocks cell 2
xfm1    dm1 t0 mod1 mod1_b mod1_y vdd vss div_tspc w=1 wo=3        $ mod1 clocks the register and xout

* cell 2, stores the inverse of its modulus output
xact2   r3 r4 act2_b vdd vss div_nor2
xdt2    t2 act2_b mod2 r2 dt2 vdd vss div_aoi211
xdm2    act2_b mod3 t2 dm2_b vdd vss div_aoi21
xft2    dt2 t1 t2 t2_b t2_y vdd vss div_tspc w=1 wo=2              $ t2 clocks cell 3
xfm2    dm2_b t1 mod2_b mod2 mod2_y vdd vss div_tspc w=1 wo=1      $ quarter rate, minimum

* cell 3, stores the inverse of its modulus output
xact3   r4 act3_b vdd vss div_inv w=1
xdt3    t3 act3_b mod3 r3 dt3 vdd vss div_aoi211
xdm3    t3 act3_b dm3_b vdd vss div_nor2
xft3    dt3 t2 t3 t3_b t3_y vdd vss div_tspc w=1 wo=1              $ eighth rate, minimum
xfm3    dm3_b t2 mod3_b mod3 mod3_y vdd vss div_tspc w=1 wo=1

* restart state t = 0 1 0 0, mod = 0 0 1 1
* Cell 0 is held through its own logic. Cells 1 and 3 see a low clock while held, so their qb
* nodes are forced. Cell 2 sees t1 high, so its y nodes are forced low instead, and the output
* stage follows them.
nforce_t1    t1_b   rst  vss vss nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ wins over one qb pull-up fin in the first half period
nforce_mod1  mod1_b rstb vdd vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ same margin over the qb pull-down pair
nforce_t2    t2_y   rst  vss vss nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ y precharge is off while t1 is high
nforce_mod2  mod2_y rst  vss vss nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ as for t2
nforce_t3    t3_b   rstb vdd vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ qb floats while t2 is low
nforce_mod3  mod3   rstb vdd vdd pmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ as for t3

* modulus register, loaded as mod1 rises
xr0     m0 mod1 r0 r0_b r0_y vdd vss div_tspc w=1 wo=1             $ loaded once a cycle, minimum
xr1     m1 mod1 r1 r1_b r1_y vdd vss div_tspc w=1 wo=1
xr2     m2 mod1 r2 r2_b r2_y vdd vss div_tspc w=1 wo=1
xr3     m3 mod1 r3 r3_b r3_y vdd vss div_tspc w=1 wo=1
xr4     m4 mod1 r4 r4_b r4_y vdd vss div_tspc w=1 wo=1

* output retime on clk4
xout    mod1 clk4 div_clk div_b div_y vdd vss div_tspc w=2 wo=4    $ three capture flops, logic clock and wire

* ratios stop at 31, so m5 is only loaded
cm5     m5 vss {0.15f*cscale*wscale}

* local net loads
crst_w    rst    vss {0.15f*cscale*wscale}
crstqb_w  rst_qb vss {0.15f*cscale*wscale}
crsty_w   rst_y  vss {0.15f*cscale*wscale}
crstb_w   rstb   vss {0.15f*cscale*wscale}
cdt0_w    dt0    vss {0.15f*cscale*wscale}
cdm0_w    dm0    vss {0.15f*cscale*wscale}
ct0_w     t0     vss {0.15f*cscale*wscale}
ct0b_w    t0_b    vss {0.15f*cscale*wscale}
ct0y_w    t0_y   vss {0.15f*cscale*wscale}
cs0_w     mod0     vss {0.15f*cscale*wscale}
cs0b_w    mod0_b    vss {0.15f*cscale*wscale}
cs0y_w    mod0_y   vss {0.15f*cscale*wscale}
cdt1_w    dt1    vss {0.15f*cscale*wscale}
cdm1_w    dm1    vss {0.15f*cscale*wscale}
ct1_w     t1     vss {0.15f*cscale*wscale}
ct1b_w    t1_b    vss {0.15f*cscale*wscale}
ct1y_w    t1_y   vss {0.15f*cscale*wscale}
cs1_w     mod1     vss {0.15f*cscale*wscale}
cs1b_w    mod1_b    vss {0.15f*cscale*wscale}
cs1y_w    mod1_y   vss {0.15f*cscale*wscale}
cact2_w   act2_b  vss {0.15f*cscale*wscale}
cdt2_w    dt2    vss {0.15f*cscale*wscale}
cdm2_w    dm2_b   vss {0.15f*cscale*wscale}
ct2_w     t2     vss {0.15f*cscale*wscale}
ct2b_w    t2_b    vss {0.15f*cscale*wscale}
ct2y_w    t2_y   vss {0.15f*cscale*wscale}
cs2_w     mod2     vss {0.15f*cscale*wscale}
cs2b_w    mod2_b    vss {0.15f*cscale*wscale}
cs2y_w    mod2_y   vss {0.15f*cscale*wscale}
cact3_w   act3_b  vss {0.15f*cscale*wscale}
cdt3_w    dt3    vss {0.15f*cscale*wscale}
cdm3_w    dm3_b   vss {0.15f*cscale*wscale}
ct3_w     t3     vss {0.15f*cscale*wscale}
ct3b_w    t3_b    vss {0.15f*cscale*wscale}
ct3y_w    t3_y   vss {0.15f*cscale*wscale}
cs3_w     mod3     vss {0.15f*cscale*wscale}
cs3b_w    mod3_b    vss {0.15f*cscale*wscale}
cs3y_w    mod3_y   vss {0.15f*cscale*wscale}
cr0_w     r0     vss {0.15f*cscale*wscale}
cr1_w     r1     vss {0.15f*cscale*wscale}
cr2_w     r2     vss {0.15f*cscale*wscale}
cr3_w     r3     vss {0.15f*cscale*wscale}
cr4_w     r4     vss {0.15f*cscale*wscale}
cr0b_w    r0_b    vss {0.15f*cscale*wscale}
cr1b_w    r1_b    vss {0.15f*cscale*wscale}
cr2b_w    r2_b    vss {0.15f*cscale*wscale}
cr3b_w    r3_b    vss {0.15f*cscale*wscale}
cr4b_w    r4_b    vss {0.15f*cscale*wscale}
cr0y_w    r0_y   vss {0.15f*cscale*wscale}
cr1y_w    r1_y   vss {0.15f*cscale*wscale}
cr2y_w    r2_y   vss {0.15f*cscale*wscale}
cr3y_w    r3_y   vss {0.15f*cscale*wscale}
cr4y_w    r4_y   vss {0.15f*cscale*wscale}
cdivb_w   div_b  vss {0.15f*cscale*wscale}
cdivy_w   div_y  vss {0.15f*cscale*wscale}
.ends divider

