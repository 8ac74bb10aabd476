* ------------------------------------------------------------------------------------------------
* tdc.sp
* Phase sampler and Gray period counter
* ------------------------------------------------------------------------------------------------

* Junction geometry is per device, 5.0e-16 m^2 and 5.0e-8 m per fin (27 nm pitch by 18.5 nm of
* diffusion), because the model sees no junction capacitance without it

* ================================================================================================
* Sense-amplifier flop
* ================================================================================================

.subckt tdc_saff clk inp inn q vdd vss

* strongarm
ntail  tail  clk   vss   vss  nmos_lvt l=20n nfin=4  asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07  $ twice the input pair so the tail never limits regeneration
ninp   xn    inp   tail  vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ fixed ring load, the DCO is sized for it
ninn   xp    inn   tail  vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ matches ninp
nlatn  outn  outp  xn    vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ regeneration, equal to the pair
nlatp  outp  outn  xp    vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nplatn outn  outp  vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ regeneration, equal to the pair
nplatp outp  outn  vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nppren outn  clk   vdd   vdd  pmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08  $ precharge has a whole half reference period
npprep outp  clk   vdd   vdd  pmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08

* nand set-reset latch
npqa   q     outn  vdd   vdd  pmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08  $ one fin, q couples back onto outn and sets the hysteresis
npqb   q     qb    vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ holding side drives the logic input outside
nqa    q     outn  sq    vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
nqb    sq    qb    vss   vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npqba  qb    outp  vdd   vdd  pmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08  $ mirrors q so that outn and outp see equal loads
npqbb  qb    q     vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nqba   qb    outp  sqb   vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
nqbb   sqb   q     vss   vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07

* wire load
ctail_w  tail  vss {0.15f*cscale*wscale}
cxn_w    xn    vss {0.15f*cscale*wscale}
cxp_w    xp    vss {0.15f*cscale*wscale}
coutn_w  outn  vss {0.15f*cscale*wscale}
coutp_w  outp  vss {0.15f*cscale*wscale}
cqb_w    qb    vss {0.15f*cscale*wscale}
csq_w    sq    vss {0.15f*cscale*wscale}
csqb_w   sqb   vss {0.15f*cscale*wscale}
.ends tdc_saff

* ================================================================================================
* True single-phase flops
* ================================================================================================

* Each flop stores the complement of its next state on qb

.subckt tdc_dff d clk qb vdd vss
npd    a     d     vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ stacked with the clock device
npck1  x     clk   a     vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nd     x     d     vss   vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
npck2  y     clk   vdd   vdd  pmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
ny     y     x     b     vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ two-high stack evaluates within one gate delay
nck2   b     clk   vss   vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npq    qb    y     vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ drives a sampler, an inverter and a flop
nck3   qb    clk   c     vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nq     c     y     vss   vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07

ca_w   a     vss {0.15f*cscale*wscale}
cx_w   x     vss {0.15f*cscale*wscale}
cy_w   y     vss {0.15f*cscale*wscale}
cb_w   b     vss {0.15f*cscale*wscale}
cc_w   c     vss {0.15f*cscale*wscale}
.ends tdc_dff

* Gray bit 0, next state g2 xnor g1
.subckt tdc_gray0 g1 g1b g2 g2b clk qb vdd vss
npu1   u     g2    vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ three-high pull-up, doubled
npu2   u     g1    vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npu3   v     g2b   u     vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npu4   v     g1b   u     vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npck1  x     clk   v     vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nd1    x     g2    m     vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
nd2    m     g1    vss   vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
nd3    x     g2b   n     vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
nd4    n     g1b   vss   vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
npck2  y     clk   vdd   vdd  pmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
ny     y     x     b     vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nck2   b     clk   vss   vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npq    qb    y     vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nck3   qb    clk   c     vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nq     c     y     vss   vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07

cu_w   u     vss {0.15f*cscale*wscale}
cv_w   v     vss {0.15f*cscale*wscale}
cm_w   m     vss {0.15f*cscale*wscale}
cn_w   n     vss {0.15f*cscale*wscale}
cx_w   x     vss {0.15f*cscale*wscale}
cy_w   y     vss {0.15f*cscale*wscale}
cb_w   b     vss {0.15f*cscale*wscale}
cc_w   c     vss {0.15f*cscale*wscale}
.ends tdc_gray0

* Gray bits 1 and 2, next state a.(b + c) + d.e
.subckt tdc_gray12 a b c d e clk qb vdd vss
npu1   u     a     vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ four-high pull-up, doubled
npu2   w     b     vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npu3   u     c     w     vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npu4   v     d     u     vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npu5   v     e     u     vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npck1  x     clk   v     vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nd1    x     a     m     vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
nd2    m     b     vss   vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
nd3    m     c     vss   vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
nd4    x     d     n     vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
nd5    n     e     vss   vss  nmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
npck2  y     clk   vdd   vdd  pmos_lvt l=20n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
ny     y     x     k     vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nck2   k     clk   vss   vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npq    qb    y     vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nck3   qb    clk   j     vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
nq     j     y     vss   vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07

cu_w   u     vss {0.15f*cscale*wscale}
cv_w   v     vss {0.15f*cscale*wscale}
cw_w   w     vss {0.15f*cscale*wscale}
cm_w   m     vss {0.15f*cscale*wscale}
cn_w   n     vss {0.15f*cscale*wscale}
cx_w   x     vss {0.15f*cscale*wscale}
cy_w   y     vss {0.15f*cscale*wscale}
ck_w   k     vss {0.15f*cscale*wscale}
cj_w   j     vss {0.15f*cscale*wscale}
.ends tdc_gray12

* Output inverter with a weak keeper back onto the flop node, which would float while the clock is
* low and leave the operating point undefined
.subckt tdc_keep in out vdd vss
npinv  out   in    vdd   vdd  pmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07  $ drives a sampler, the next-state gates and two flops
ninv   out   in    vss   vss  nmos_lvt l=20n nfin=2  asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07
npkeep in    out   vdd   vdd  pmos_lvt l=40n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08  $ weak, stage three overrides it
nkeep  in    out   vss   vss  nmos_lvt l=40n nfin=1  asej=5.0e-16 adej=5.0e-16 psej=5.0e-08 pdej=5.0e-08
.ends tdc_keep

.subckt tdc_capture d clk q vdd vss
xff    d     clk   qb    vdd   vss  tdc_dff
xkeep  qb    q     vdd   vss  tdc_keep

cqb_w  qb    vss {0.15f*cscale*wscale}
.ends tdc_capture

* ================================================================================================
* TDC
* ================================================================================================

.subckt tdc ref_clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 div_clk
+           s0 s1 s2 s3 s4 s5 s6 s7 cr0 cr1 cr2 ch0 ch1 ch2 cd0 cd1 cd2 vdd vss

* phase samplers against the opposite node
xs0    ref_clk ph0 ph4 s0 vdd vss tdc_saff
xs1    ref_clk ph1 ph5 s1 vdd vss tdc_saff
xs2    ref_clk ph2 ph6 s2 vdd vss tdc_saff
xs3    ref_clk ph3 ph7 s3 vdd vss tdc_saff
xs4    ref_clk ph4 ph0 s4 vdd vss tdc_saff
xs5    ref_clk ph5 ph1 s5 vdd vss tdc_saff
xs6    ref_clk ph6 ph2 s6 vdd vss tdc_saff
xs7    ref_clk ph7 ph3 s7 vdd vss tdc_saff

* gray counter on clk0
xg0    gc1 gcb1 gc2 gcb2           clk0 gcb0 vdd vss tdc_gray0
xg1    gc1 gcb2 gcb0 gcb2 gc0      clk0 gcb1 vdd vss tdc_gray12
xg2    gc1 gc2  gcb0 gc2  gc0      clk0 gcb2 vdd vss tdc_gray12
xgi0   gcb0 gc0 vdd vss tdc_keep
xgi1   gcb1 gc1 vdd vss tdc_keep
xgi2   gcb2 gc2 vdd vss tdc_keep

* copy on clk4
xh0    gc0 clk4 ghb0 vdd vss tdc_dff
xh1    gc1 clk4 ghb1 vdd vss tdc_dff
xh2    gc2 clk4 ghb2 vdd vss tdc_dff
xhi0   ghb0 gh0 vdd vss tdc_keep
xhi1   ghb1 gh1 vdd vss tdc_keep
xhi2   ghb2 gh2 vdd vss tdc_keep

* counter samplers
xr0    ref_clk gc0 gcb0 cr0 vdd vss tdc_saff
xr1    ref_clk gc1 gcb1 cr1 vdd vss tdc_saff
xr2    ref_clk gc2 gcb2 cr2 vdd vss tdc_saff
xc0    ref_clk gh0 ghb0 ch0 vdd vss tdc_saff
xc1    ref_clk gh1 ghb1 ch1 vdd vss tdc_saff
xc2    ref_clk gh2 ghb2 ch2 vdd vss tdc_saff

* divider capture
xd0    gc0 div_clk cd0 vdd vss tdc_capture
xd1    gc1 div_clk cd1 vdd vss tdc_capture
xd2    gc2 div_clk cd2 vdd vss tdc_capture

* wire load
cgc0_w   gc0   vss {0.15f*cscale*wscale}
cgc1_w   gc1   vss {0.15f*cscale*wscale}
cgc2_w   gc2   vss {0.15f*cscale*wscale}
cgcb0_w  gcb0  vss {0.15f*cscale*wscale}
cgcb1_w  gcb1  vss {0.15f*cscale*wscale}
cgcb2_w  gcb2  vss {0.15f*cscale*wscale}
cgh0_w   gh0   vss {0.15f*cscale*wscale}
cgh1_w   gh1   vss {0.15f*cscale*wscale}
cgh2_w   gh2   vss {0.15f*cscale*wscale}
cghb0_w  ghb0  vss {0.15f*cscale*wscale}
cghb1_w  ghb1  vss {0.15f*cscale*wscale}
cghb2_w  ghb2  vss {0.15f*cscale*wscale}
.ends tdc
