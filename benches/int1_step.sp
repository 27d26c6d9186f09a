int1_step  first integrator settling after a full-scale reference step
* ============================================================================
* int1_step.sp  first integrator reference step settling
* ============================================================================

.param speed  = 1
.param dc_fs  = 0.25
.param tclk   = {speed > 0.5 ? 488.28125n : 3.90625u}
.param tstart = 10n
.param trel   = {tstart + 10*tclk + 50n}
.param tstore = {trel + tclk}
.param tstep  = {tstart + 18*tclk + 50n}
.param tstop  = {tstart + 19*tclk + 20n}

.include cells/int1.spice
.include cells/int2.spice
.include cells/int1_core.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/comparator.spice
.include cells/clkgen.spice
.include cells/dacgate.spice
.include cells/bias.spice

* ---------------------------------------------------------------- supply
vdd      vdd 0 {vdd}

* ---------------------------------------------------------------- bridge input
vinp     inp_src 0 {vdd/2}
vinn     inn_src 0 {vdd/2}
rinp     inp_src inp 1k
rinn     inn_src inn 1k

* ---------------------------------------------------------------- references
* Equal until tstep, during p1 of the nineteenth cycle, then full scale.
vrefp    refp_src 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep + 1n} {vdd/2 + 0.25})
vrefn    refn_src 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep + 1n} {vdd/2 - 0.25})
rrefp    refp_src vrefp 100
rrefn    refn_src vrefn 100

* ---------------------------------------------------------------- digital inputs
* The reset lasts ten cycles, so that the CMFB brings cmc up from 0 V and
* CBAT is restored at the settled output common mode. It is released in p1
* of the eleventh cycle, eight cycles before the step, and the class-AB
* store restore one cycle later. d is held at 1, so every p2 connects botp
* to vrefp.
vclk     clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
vspeed   speed_src 0 {speed*vdd}
vrst     rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel + 1n} 0)
vrstb    rstb_src 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
vstoreb  storeb_src 0 pwl(0 0 {tstore} 0 {tstore + 1n} {vdd})
rclk     clk_src clk 50
rspeed   speed_src speed 50
rrst     rst_src rst 50
rrstb    rstb_src rstb 50
rstoreb  storeb_src store_rstb 50

* ---------------------------------------------------------------- bias current
ibias    ibias 0 5u
rbias    ibias 0 10meg

* ---------------------------------------------------------------- circuit
xclk     clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xbias    ibias speed ibf1 ibs1 ibf2 ibs2 vcmi vcmo vbc vdd 0 bias
xdac     vdd 0 p2d dp dpb dn dnb vdd 0 dacgate
xint1    inp inn vrefp vrefn dp dpb dn dnb int1p int1n p1 p1b p1d p1db p2 p2b p2d p2db
+        rst rstb store_rstb vcmi vcmo vbc ibf1 ibs1 speed vdd 0 int1

* next stage: the second integrator and the comparator behind it
xint2    int1p int1n vrefp vrefn dp dpb dn dnb int2p int2n p1 p1b p1d p1db p2 p2b p2d p2db
+        rst rstb store_rstb vcmi vcmo vbc ibf2 ibs2 speed vdd 0 int2
xcmp     int2p int2n p1 q qb vdd 0 comparator

* estimated wire loads: phase lines and the int1 to int2 route
xwp1     p1    0 cparasitic c=40f
xwp2     p2    0 cparasitic c=40f
xwp1d    p1d   0 cparasitic c=30f
xwp2d    p2d   0 cparasitic c=20f
xwdp     dp    0 cparasitic c=30f
xwdn     dn    0 cparasitic c=30f
xwi1p    int1p 0 cparasitic c=15f
xwi1n    int1n 0 cparasitic c=15f

* The latches of clkgen and the comparator stall the operating point at
* slow_cold, so every node gets 100 Gohm to ground.
.option rshunt=1e11

* cmc is held only by the CMFB capacitors and has no operating point of its
* own. It starts discharged, as after power-up, and the reset brings it and
* the class-AB stores to their levels.
.ic v(xint1.cmc)=0 v(xint2.cmc)=0

.tran 0.1n {tstop} 0 0.5n

.control
save v(int1p) v(int1n) v(p2) v(vrefp) v(vrefn)
run
wrdata int1_step.txt v(int1p)-v(int1n) v(p2) v(vrefp)-v(vrefn)
.endc

.end
