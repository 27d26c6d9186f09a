slew1  first integrator output slew in a reference step
* ============================================================================
* slew1.sp  int1 slew in a reference step, both edges
* ============================================================================

.include @HEADER@
.include @NETLIST@

.param trise = 0.2u
.param tfall = {speed > 0.5 ? 1.7u : 8.2u}
.param tstop = {speed > 0.5 ? 3.2u : 16.2u}
.param vstep = 0.3
.param tmax  = {speed > 0.5 ? 0.2n : 1n}

* A 1 Tohm shunt on every node lets the operating point converge with the
* DC loops. It draws 1 pA per volt, far below the gate leakage.
.option rshunt=1e12

* ---------------------------------------------------------------- supply and bias
vdd    vdd   0     {vdd}
vspeed spd   0     {speed*vdd}
rspeed spd   speed 50
ibias  ib    0     5u
rbias  ib    0     10meg
xbias  ib    speed ibf1 ibs1 ibf2 ibs2 vcmi vcmo vbc vdd 0 bias
xdumf  ibf2  ibf2  vdd   vdd   sg13_lv_pmos w=4u l=1u ng=1   $ stands in for the second op-amp
xdums  ibs2  ibs2  vdd   vdd   sg13_lv_pmos w=3.2u l=0.8u ng=1

* ---------------------------------------------------------------- references
* Each side swings 0.3 V about mid-rail, so the differential step of 1.2 V
* moves the output by 0.6 V, the largest p2 step of the loop.
vrp    refpm 0     pwl(0 {vdd/2 - vstep} {trise} {vdd/2 - vstep} {trise + 1n} {vdd/2 + vstep}
+                      {tfall} {vdd/2 + vstep} {tfall + 1n} {vdd/2 - vstep})
vrn    refnm 0     pwl(0 {vdd/2 + vstep} {trise} {vdd/2 + vstep} {trise + 1n} {vdd/2 - vstep}
+                      {tfall} {vdd/2 - vstep} {tfall + 1n} {vdd/2 + vstep})
rrp    refpm refp  100
rrn    refnm refn  100

* ---------------------------------------------------------------- integrator held in p2
* Switch sizes and wire loads are those of int1, with p2 and dp on.
xdppn  botp  vdd   refp  0     sg13_lv_nmos w=8u  l=0.13u ng=2
xdppp  botp  0     refp  vdd   sg13_lv_pmos w=16u l=0.13u ng=4
xdpnn  botn  vdd   refn  0     sg13_lv_nmos w=8u  l=0.13u ng=2
xdpnp  botn  0     refn  vdd   sg13_lv_pmos w=16u l=0.13u ng=4
xt2p   topp  vdd   vgp   0     sg13_lv_nmos w=4u  l=0.13u ng=1
xt2n   topn  vdd   vgn   0     sg13_lv_nmos w=4u  l=0.13u ng=1
xcore  botp  botn  topp  topn  vgp   vgn   vgp   vgn   outp  outn  cmc   ibf1  ibs1  speed vdd   vdd   0     int1_core
xcmfb  outp  outn  cmc   vcmo  vbc   0     vdd   vdd   0     vdd   0     cmfb
xwbp   botp  0     cparasitic c=15f
xwbn   botn  0     cparasitic c=15f
xwcm   cmc   0     cparasitic c=5f
xwop   outp  0     cparasitic c=15f
xwon   outn  0     cparasitic c=15f

* ---------------------------------------------------------------- DC loops
* open above a fraction of a hertz, so the step sees only Ci1
evp    dvp   0     vol='v(outp) + v(vcmi) - v(vcmo)'
evn    dvn   0     vol='v(outn) + v(vcmi) - v(vcmo)'
lvp    dvp   vgp   1e12
lvn    dvn   vgn   1e12
ecm    dccm  0     vol='(v(outp) + v(outn))/2 + v(vbc) - v(vcmo)'
lcm    dccm  cmc   1e12

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vdd/4} v(vgn)={vdd/4} v(cmc)={vdd/4}
.nodeset v(xcore.xota.tail)={vdd/4 + 0.42}

.tran 0.2n {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
run
let vout = v(outp) - v(outn)
wrdata slew.dat vout
.endc

.end
