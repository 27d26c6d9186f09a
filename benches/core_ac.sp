core_ac  first integrator core op-amp open-loop gain
* ============================================================================
* core_ac.sp  first integrator core op-amp open-loop gain
* ============================================================================

.param speed = 1

* A 1 Tohm shunt on every node lets the operating point converge with the
* bench's DC loops. It draws 1 pA per volt, far below the gate leakage.
.option rshunt=1e12

.include cells/int1_core.spice
.include cells/ota.spice
.include cells/bias.spice

* ---------------------------------------------------------------- supply and bias
vdd    vdd   0     {vdd}
vspeed spd   0     {speed*vdd}
rspeed spd   speed 50
ibias  ib    0     5u
rbias  ib    0     10meg
xbias  ib    speed ibf1 ibs1 ibf2 ibs2 vcmi vcmo vbc vdd 0 bias
xdumf  ibf2  ibf2  vdd   vdd   sg13_lv_pmos w=4u l=1u ng=1   $ stands in for the second op-amp
xdums  ibs2  ibs2  vdd   vdd   sg13_lv_pmos w=3.2u l=0.8u ng=1

* ---------------------------------------------------------------- core
* The plates of Ci1 join the gate ports as in int1, and Cs1 is held as in
* the sampling phase, top plates at vcmi and bottom plates at vcmo.
xcore  botp  botn  topp  topn  gp    gn    gp    gn    outp  outn  cmc   ibf1  ibs1  speed vdd   vdd   0
+      int1_core
vtopp  topp  vcmi  0
vtopn  topn  vcmi  0
vbotp  botp  vcmo  0
vbotn  botn  vcmo  0

* ---------------------------------------------------------------- DC loops
* Each output returns to the gate of the opposite side through 1e12 H,
* shifted by vcmi - vcmo, and the output common mode returns to cmc through
* vbc - vcmo.
ebp    dcp   0     vol='v(outn) + v(vcmi) - v(vcmo)'
ebn    dcn   0     vol='v(outp) + v(vcmi) - v(vcmo)'
lbp    dcp   gn    1e12
lbn    dcn   gp    1e12
ecm    dccm  0     vol='(v(outp) + v(outn))/2 + v(vbc) - v(vcmo)'
lcm    dccm  cmc   1e12

* ---------------------------------------------------------------- AC drive
van    an    0     dc 0 ac 0.5
vap    ap    0     dc 0 ac -0.5
can    an    gn    1
cap    ap    gp    1

* starting point for the operating point
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(gp)={vdd/4} v(gn)={vdd/4} v(cmc)={vdd/4}
.nodeset v(xcore.xota.tail)={vdd/4 + 0.42} v(xcore.xota.xp)=0.3 v(xcore.xota.xn)=0.3
.nodeset v(xcore.xota.cm)=0.3 v(xcore.xota.yp)=0.35 v(xcore.xota.yn)=0.35
.nodeset v(xcore.xota.zp)={vdd - 0.45} v(xcore.xota.zn)={vdd - 0.45}
.nodeset v(xcore.xota.ap)={vdd - 0.2} v(xcore.xota.an)={vdd - 0.2}
.nodeset v(xcore.xota.vbpc)={vdd - 0.65} v(xcore.xota.vbn)=0.35 v(xcore.xota.vrl)={vdd - 0.8}

.control
op
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcmo))
print cm_error_mv
if abs(cm_error_mv) > 20
  echo "error: output common mode is more than 20 mV from vcmo"
  quit 1
end

ac dec 10 1 1e9
let loopgain = (v(outp) - v(outn))/(v(gn) - v(gp))
let gain = db(loopgain)
let phase = 180/pi*cph(loopgain)
meas ac gain_db find gain at=1

* gain and phase for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata core_ac.dat gain phase
.endc

.end
