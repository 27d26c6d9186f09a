opamp1  first integrator op-amp gain over swing, noise and input capacitance
* ============================================================================
* opamp1.sp  int1 op-amp gain, noise and input capacitance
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
xdumf  ibf2  ibf2  vdd   vdd   sg13_lv_pmos w=4u l=1u ng=1   $ stands in for the second op-amp
xdums  ibs2  ibs2  vdd   vdd   sg13_lv_pmos w=3.2u l=0.8u ng=1

* ---------------------------------------------------------------- extracted core
* Plates and top plates sit at vcmi, so Ci1 loads the outputs. The op-amp
* gate ports gn and gp are driven.
vplate plate 0     0
eplate vpl   0     vol='v(vcmi) + v(plate)'
xcore  vpl   vpl   vpl   vpl   vpl   vpl   gp    gn    outp  outn  cmc   ibf1  ibs1  speed vdd   vdd   0     int1_core
xcmfb  outp  outn  cmc   vcmo  vbc   0     vdd   vdd   0     vdd   0     cmfb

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
.nodeset v(xcore.xota.tail)={vdd/4 + 0.42}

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
