opamp_ac  op-amp open-loop gain with its CMFB
* ============================================================================
* opamp_ac.sp  op-amp open-loop gain with its CMFB
* ============================================================================

.param speed = 1

* A 1 Tohm shunt on every node lets the operating point converge with the
* bench's DC loops. It draws 1 pA per volt, far below the gate leakage.
.option rshunt=1e12

.include cells/ota.spice
.include cells/cmfb.spice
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

* ---------------------------------------------------------------- op-amp and CMFB
* The CMFB is held in p2, its sense capacitors on the outputs. The 1.6 pF
* per side is the load that the op-amp bandwidth is specified with.
xota   inp   inn   outp  outn  cmc   ibf1  ibs1  speed vdd   vdd   0     ota
xcmfb  outp  outn  cmc   vcmo  vbc   0     vdd   vdd   0     vdd   0     cmfb
clp    outp  0     1.6p
cln    outn  0     1.6p

* ---------------------------------------------------------------- DC loops
* Each output returns to the opposite input through 1e12 H, shifted by
* vcmi - vcmo, and the output common mode returns to cmc through vbc - vcmo.
* vswing splits the outputs by its value for the swing sweep.
vswing swing 0     0
ebp    dcp   0     vol='v(outn) + v(vcmi) - v(vcmo) + v(swing)/2'
ebn    dcn   0     vol='v(outp) + v(vcmi) - v(vcmo) - v(swing)/2'
lbp    dcp   inp   1e12
lbn    dcn   inn   1e12
ecm    dccm  0     vol='(v(outp) + v(outn))/2 + v(vbc) - v(vcmo)'
lcm    dccm  cmc   1e12

* ---------------------------------------------------------------- AC drive
vap    ap    0     dc 0 ac 0.5
van    an    0     dc 0 ac -0.5
cap    ap    inp   1
can    an    inn   1

* starting point for the operating point
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/4} v(inn)={vdd/4} v(cmc)={vdd/4}
.nodeset v(xota.tail)={vdd/4 + 0.42} v(xota.xp)=0.3 v(xota.xn)=0.3 v(xota.cm)=0.3
.nodeset v(xota.yp)=0.35 v(xota.yn)=0.35 v(xota.zp)={vdd - 0.45} v(xota.zn)={vdd - 0.45}
.nodeset v(xota.ap)={vdd - 0.2} v(xota.an)={vdd - 0.2} v(xota.vbpc)={vdd - 0.65}
.nodeset v(xota.vbn)=0.35 v(xota.vrl)={vdd - 0.8}

.control
op
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcmo))
print cm_error_mv
if abs(cm_error_mv) > 20
  echo "error: output common mode is more than 20 mV from vcmo"
  quit 1
end

* gain at vcmo and unity-gain frequency with the 1.6 pF load
ac dec 20 1 1e9
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain_db find gain at=1
meas ac ugf when gain=0
let ugf_mhz = ugf/1e6
print ugf_mhz

* lowest gain with the outputs held over +-0.34 V a side around vcmo
set low = "$&gain_db"
foreach split -0.68 -0.51 -0.34 -0.17 0.17 0.34 0.51 0.68
  alter vswing dc = $split
  op
  ac lin 1 1 1
  let gain_now = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  if gain_now < $low
    set low = "$&gain_now"
  end
end
echo "gain_swing_db = $low"
.endc

.end
