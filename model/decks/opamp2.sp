opamp2  second integrator op-amp gain over swing, noise and input capacitance
* ============================================================================
* opamp2.sp  int2 op-amp gain, noise and input capacitance
* ============================================================================

.include @HEADER@
.include @NETLIST@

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
xdumf  ibf1  ibf1  vdd   vdd   sg13_lv_pmos w=4u l=1u ng=1   $ stands in for the first op-amp
xdums  ibs1  ibs1  vdd   vdd   sg13_lv_pmos w=3.2u l=0.8u ng=1

* ---------------------------------------------------------------- op-amp and Ci2
* Ci2 returns to vcmi, so it loads the outputs, with the wire loads of int2.
xota   gn    gp    outp  outn  cmc   ibf2  ibs2  speed vdd   vdd   0     ota
xcmfb  outp  outn  cmc   vcmo  vbc   0     vdd   vdd   0     vdd   0     cmfb
xcip1  vcmi  outp  cap_cmim w=12.9u l=12.9u
xcip2  vcmi  outp  cap_cmim w=12.9u l=12.9u
xcin1  vcmi  outn  cap_cmim w=12.9u l=12.9u
xcin2  vcmi  outn  cap_cmim w=12.9u l=12.9u
xwop   outp  0     cparasitic c=15f
xwon   outn  0     cparasitic c=15f
xwvp   gp    0     cparasitic c=10f
xwvn   gn    0     cparasitic c=10f

* ---------------------------------------------------------------- DC loops
* Each output returns to the gate that lowers it through 1e12 H, and vswing
* splits the outputs by its value.
vswing swing 0     0
ebp    dcp   0     vol='v(outn) + v(vcmi) - v(vcmo) + v(swing)/2'
ebn    dcn   0     vol='v(outp) + v(vcmi) - v(vcmo) - v(swing)/2'
lbp    dcp   gn    1e12
lbn    dcn   gp    1e12
ecm    dccm  0     vol='(v(outp) + v(outn))/2 + v(vbc) - v(vcmo)'
lcm    dccm  cmc   1e12

* ---------------------------------------------------------------- AC drive
* One source drives both gates, so that .noise refers to the differential
* input. vsense carries the gn current for the input capacitance.
vac    ac    0     dc 0 ac 1
eap    ap    0     ac    0     0.5
ean    an    0     ac    0     -0.5
cap    ap    apc   1
vsense apc   gn    0
can    an    gp    1

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(gn)={vdd/4} v(gp)={vdd/4} v(cmc)={vdd/4}
.nodeset v(xota.tail)={vdd/4 + 0.42} v(xota.xp)=0.3 v(xota.xn)=0.3 v(xota.cm)=0.3
.nodeset v(xota.yp)=0.35 v(xota.yn)=0.35 v(xota.zp)={vdd - 0.45} v(xota.zn)={vdd - 0.45}
.nodeset v(xota.ap)={vdd - 0.2} v(xota.an)={vdd - 0.2} v(xota.vbpc)={vdd - 0.65}
.nodeset v(xota.vbn)=0.35 v(xota.vrl)={vdd - 0.8}

.control
set wr_singlescale
set wr_vecnames
op
let vos = v(outp) - v(outn)
let cm_error = (v(outp) + v(outn))/2 - v(vcmo)
wrdata opamp_op.dat vos cm_error

ac lin 1 1e6 1e6
let cin = imag(i(vsense)/v(gn))/(2*pi*1e6)
wrdata opamp_cin.dat cin

noise v(outp,outn) vac dec 10 10 100meg
setplot noise1
wrdata opamp_noise.dat inoise_spectrum
setplot ac1

* An operating point that fails in the sweep prints no output voltage, or
* one away from its split, and the bench drops that point.
echo swing_sweep
foreach split -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  alter vswing dc = $split
  op
  let vout = v(outp) - v(outn)
  set vout_now = "$&vout"
  ac lin 1 1 1
  let gain = db((v(outp) - v(outn))/(v(gn) - v(gp)))
  echo "swing_point $split $vout_now $&gain"
end
.endc

.end
