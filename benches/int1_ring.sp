int1_ring  first integrator small-step response in each held phase
* ============================================================================
* int1_ring.sp  first integrator small-step ringing in both phases
* ============================================================================

.param speed  = 1
.param tclk   = {speed > 0.5 ? 488.28125n : 3.90625u}
.param tramp  = 1u
.param tstart = {tramp}
.param trel   = {tstart + 10*tclk + 50n}
.param thold  = {tstart + 14*tclk}
.param tstep  = {tstart + 16*tclk}
.param tstop  = {tstep + tclk}
.param vstep  = 3m

.include cells/int1_core.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/clkgen.spice
.include cells/bias.spice

* ---------------------------------------------------------------- supply
* Every node starts at 0 V and the supply ramps up in 1 us, so the bench
* needs no operating point. Every bench level ramps with it.
vdd      vdd 0 pwl(0 0 {tramp} {vdd})

* ---------------------------------------------------------------- inputs and references
* The references sit 0.25 V off mid-rail as in the loop bench, so the p2
* reference switches have the same resistance. The input equals the
* reference and d is held at 1, so each cycle moves no charge.
vinp     inp_src 0 pwl(0 0 {tramp} {vdd/2 + 0.25})
vinn     inn_src 0 pwl(0 0 {tramp} {vdd/2 - 0.25})
rinp     inp_src inp 1k
rinn     inn_src inn 1k
vrefp    refp_src 0 pwl(0 0 {tramp} {vdd/2 + 0.25})
vrefn    refn_src 0 pwl(0 0 {tramp} {vdd/2 - 0.25})
rrefp    refp_src vrefp 100
rrefn    refn_src vrefn 100

* ---------------------------------------------------------------- clocks
* Both copies run the same clock through the reset and four cycles after
* it. At thold copy a stops in p1 (CLK high) and copy b half a cycle later
* in p2 (CLK low). Each then holds its phase, with the CMFB charge of its
* last cycle, until the step two cycles after thold.
vclka    clka_run 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk} 14)
vholda   clka_src clka_run pwl(0 0 {thold} 0 {thold + 1n} {vdd})
vclkb    clkb_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk} 15)
rclka    clka_src clka 50
rclkb    clkb_src clkb 50

vspeed   speed_src 0 pwl(0 0 {tramp} {speed*vdd})
vrst     rst_src 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel + 1n} 0)
vrstb    rstb_src 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
rspeed   speed_src speed 50
rrst     rst_src rst 50
rrstb    rstb_src rstb 50

* breakpoints 0.5 ns after every clock edge (design notes, section 1.4)
.include benches/clock_guard.spice
xclockguard 0 clock_guard delay={tstart} period={tclk}

* ---------------------------------------------------------------- bias current
ibias    ibias 0 pwl(0 0 {tramp} 5u)
rbias    ibias 0 10meg

* ---------------------------------------------------------------- integrator with a stepped input
* The first integrator as in int1, except that a source between each
* virtual ground and its op-amp gate steps the op-amp input by +-vstep/2.
* Such a step enters the loop at the op-amp input only, so the output
* follows the closed-loop response of the loop gain that int1_loop
* measures, scaled by 1/beta, with no path through Ci or Cs around the
* op-amp.
.subckt held1 inp inn refp refn dp dpb dn dnb outp outn p1 p1b p1d p1db
+ p2 p2b p2d p2db rst rstb vcmi vcmo vbc ibf ibs speed vdd vss

xsinp   botp  p1d   inp   vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xsipp   botp  p1db  inp   vdd  sg13_lv_pmos w=16u  l=0.13u ng=4
xsinn   botn  p1d   inn   vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xsipn   botn  p1db  inn   vdd  sg13_lv_pmos w=16u  l=0.13u ng=4

xdppn   botp  dp    refp  vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xdppp   botp  dpb   refp  vdd  sg13_lv_pmos w=16u  l=0.13u ng=4
xdpnn   botn  dp    refn  vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xdpnp   botn  dpb   refn  vdd  sg13_lv_pmos w=16u  l=0.13u ng=4
xdnpn   botp  dn    refn  vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xdnpp   botp  dnb   refn  vdd  sg13_lv_pmos w=16u  l=0.13u ng=4
xdnnn   botn  dn    refp  vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xdnnp   botn  dnb   refp  vdd  sg13_lv_pmos w=16u  l=0.13u ng=4

xt1p    topp  p1    vcmi  vss  sg13_lv_nmos w=4u   l=0.13u ng=1
xt1n    topn  p1    vcmi  vss  sg13_lv_nmos w=4u   l=0.13u ng=1
xt2p    topp  p2    vgp   vss  sg13_lv_nmos w=4u   l=0.13u ng=1
xt2n    topn  p2    vgn   vss  sg13_lv_nmos w=4u   l=0.13u ng=1

xrgp    vgp   rst   vcmi  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xrgn    vgn   rst   vcmi  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xrsn    outp  rst   outn  vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xrsp    outp  rstb  outn  vdd  sg13_lv_pmos w=16u  l=0.13u ng=4

vstepp  gp    vgp   pwl(0 0 {tstep} 0 {tstep + 1n} {vstep/2})
vstepn  gn    vgn   pwl(0 0 {tstep} 0 {tstep + 1n} {-vstep/2})
xcore   botp  botn  topp  topn  vgp  vgn  gp   gn   outp  outn  cmc  ibf  ibs  speed  rstb  vdd  vss  int1_core
xcmfb   outp  outn  cmc   vcmo  vbc  p1   p1b   p2    p2b  vdd  vss  cmfb

xwbp    botp  vss   cparasitic c=15f
xwbn    botn  vss   cparasitic c=15f
xwcm    cmc   vss   cparasitic c=5f
.ends held1

* ---------------------------------------------------------------- circuit
* One bias cell feeds both copies, copy a from the int1 pins and copy b
* from the int2 pins, which carry the same currents.
xbias    ibias speed ibf1 ibs1 ibf2 ibs2 vcmi vcmo vbc vdd 0 bias

xclka    clka p1a p1ba p1da p1dba p2a p2ba p2da p2dba vdd 0 clkgen
xinta    inp inn vrefp vrefn p2da p2dba 0 vdd outap outan p1a p1ba p1da p1dba p2a p2ba p2da p2dba
+        rst rstb vcmi vcmo vbc ibf1 ibs1 speed vdd 0 held1

xclkb    clkb p1b p1bb p1db p1dbb p2b p2bb p2db p2dbb vdd 0 clkgen
xintb    inp inn vrefp vrefn p2db p2dbb 0 vdd outbp outbn p1b p1bb p1db p1dbb p2b p2bb p2db p2dbb
+        rst rstb vcmi vcmo vbc ibf2 ibs2 speed vdd 0 held1

* Copy a holds p1, in which the second integrator samples, so its outputs
* carry one unit capacitor a side to vcmi. In p2 they carry only the route.
xc2p     vcmi  outap cap_cmim w=12.9u l=12.9u
xc2n     vcmi  outan cap_cmim w=12.9u l=12.9u

* estimated wire loads: phase lines and the int1 to int2 route
xwp1a    p1a   0 cparasitic c=40f
xwp2a    p2a   0 cparasitic c=40f
xwp1da   p1da  0 cparasitic c=30f
xwp2da   p2da  0 cparasitic c=50f
xwoap    outap 0 cparasitic c=15f
xwoan    outan 0 cparasitic c=15f
xwp1b    p1b   0 cparasitic c=40f
xwp2b    p2b   0 cparasitic c=40f
xwp1db   p1db  0 cparasitic c=30f
xwp2db   p2db  0 cparasitic c=50f
xwobp    outbp 0 cparasitic c=15f
xwobn    outbn 0 cparasitic c=15f

* ---------------------------------------------------------------- step
* vstep of 3 mV gives an output step of about 3 mV in p1 and 4.7 mV in p2
* (1/beta of 1.0 and 1.55). The fastest output edge then needs well under
* the Y pull-up current in Cc at both speeds, so the loop stays linear.

* marker for the measurement, on a node that no device sees
vkick    kick 0 pwl(0 0 {tstep} 0 {tstep + 1n} 1)
rkick    kick 0 1k

* The step limit follows the clock. At ff, -40 C, 1.32 V and 2.048 MS/s
* the p1 overshoot read 16.1 % at tclk/1000 and 17.9 % at tclk/500, and
* 15.0 % with tclk/120 and breakpoints every tclk/1000 after the step
* (ngspice drops to first order after every breakpoint, which damps the
* ring).
.tran {tclk/1000} {tstop} 0 {tclk/1000} uic

.control
save v(outap) v(outan) v(outbp) v(outbn) v(kick)
run
wrdata int1_ring.txt v(outap)-v(outan) v(outbp)-v(outbn) v(kick)
.endc

.end
