int1_loop  first integrator loop gain in both phases
* ============================================================================
* int1_loop.sp  first integrator loop gain in both phases
* ============================================================================

.param speed = 1

* The kit's PSP103 has no Newton step limiting, and a plain Newton solve
* from zero wanders for minutes here. The search therefore starts with gmin
* stepping, whose steps may take more than the default 50 iterations. With
* the Sparse solver the last step, to no gmin, failed at slow_cold, and KLU
* solves it.
.option noopiter itl1=400 itl2=400 klu

* Each op-amp's class-AB node Z is tied to its ibs diode through 1e12 H,
* beside RLarge, because the search fails at slow_cold at speed 0 without
* the tie. The tie carries only the gate leakage of the output PMOS and
* moves Z by less than 0.2 mV.

.include cells/int1_core.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/bias.spice

* ============================================================================
* Switches and loads around the first integrator
* ============================================================================
* The integrator is held in one phase with static gates, ph1 = 1 for p1 and
* 0 for p2, with d = 1. Switch sizes, reset switches and wire loads are those
* of int1. In p1 the output also carries the second integrator's sampling
* switch and unit capacitor.
.subckt ring1 botp botn topp topn vgp vgn outp outn cmc inp inn refp refn
+ vcmi vcmo vbc vcmo2 vbc2 vdd vss ph1=1
vg1    g1    vss   {ph1*vdd}
vg1b   g1b   vss   {(1 - ph1)*vdd}
vg2    g2    vss   {(1 - ph1)*vdd}
vg2b   g2b   vss   {ph1*vdd}
vrs    rs    vss   0
vrsb   rsb   vss   {vdd}

* input sampling, p1d
xsinp  botp  g1    inp   vss   sg13_lv_nmos w=8u  l=0.13u ng=2
xsipp  botp  g1b   inp   vdd   sg13_lv_pmos w=16u l=0.13u ng=4
xsinn  botn  g1    inn   vss   sg13_lv_nmos w=8u  l=0.13u ng=2
xsipn  botn  g1b   inn   vdd   sg13_lv_pmos w=16u l=0.13u ng=4

* references, dp on in p2 and dn off
xdppn  botp  g2    refp  vss   sg13_lv_nmos w=8u  l=0.13u ng=2
xdppp  botp  g2b   refp  vdd   sg13_lv_pmos w=16u l=0.13u ng=4
xdpnn  botn  g2    refn  vss   sg13_lv_nmos w=8u  l=0.13u ng=2
xdpnp  botn  g2b   refn  vdd   sg13_lv_pmos w=16u l=0.13u ng=4
xdnpn  botp  vss   refn  vss   sg13_lv_nmos w=8u  l=0.13u ng=2
xdnpp  botp  vdd   refn  vdd   sg13_lv_pmos w=16u l=0.13u ng=4
xdnnn  botn  vss   refp  vss   sg13_lv_nmos w=8u  l=0.13u ng=2
xdnnp  botn  vdd   refp  vdd   sg13_lv_pmos w=16u l=0.13u ng=4

* top plates
xt1p   topp  g1    vcmi  vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xt1n   topn  g1    vcmi  vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xt2p   topp  g2    vgp   vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xt2n   topn  g2    vgn   vss   sg13_lv_nmos w=4u  l=0.13u ng=1

* reset, off
xrgp   vgp   rs    vcmi  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xrgn   vgn   rs    vcmi  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xropn  outp  rs    vcmo  vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xropp  outp  rsb   vcmo  vdd   sg13_lv_pmos w=8u  l=0.13u ng=2
xronn  outn  rs    vcmo  vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xronp  outn  rsb   vcmo  vdd   sg13_lv_pmos w=8u  l=0.13u ng=2
xrcm   cmc   rs    vbc   vss   sg13_lv_nmos w=1u  l=0.13u ng=1

xcmfb  outp  outn  cmc   vcmo  vbc   g1    g1b   g2    g2b   vdd   vss   cmfb

* second integrator input in p1, its reference in p2
xs2pn  outp  g1    s2p   vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xs2pp  outp  g1b   s2p   vdd   sg13_lv_pmos w=4u  l=0.13u ng=1
xs2nn  outn  g1    s2n   vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xs2np  outn  g1b   s2n   vdd   sg13_lv_pmos w=4u  l=0.13u ng=1
xd2pn  s2p   g2    refp  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xd2pp  s2p   g2b   refp  vdd   sg13_lv_pmos w=4u  l=0.13u ng=1
xd2nn  s2n   g2    refn  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xd2np  s2n   g2b   refn  vdd   sg13_lv_pmos w=4u  l=0.13u ng=1
xc2p   t2p   s2p   cap_cmim w=12.9u l=12.9u
xc2n   t2n   s2n   cap_cmim w=12.9u l=12.9u
xt21p  t2p   g1    vcmi  vss   sg13_lv_nmos w=1u  l=0.13u ng=1
xt21n  t2n   g1    vcmi  vss   sg13_lv_nmos w=1u  l=0.13u ng=1
xt22p  t2p   g2    vcmi  vss   sg13_lv_nmos w=1u  l=0.13u ng=1
xt22n  t2n   g2    vcmi  vss   sg13_lv_nmos w=1u  l=0.13u ng=1

* estimated wire loads, as in int1 and dsm
xwbp   botp  vss   cparasitic c=15f
xwbn   botn  vss   cparasitic c=15f
xwcm   cmc   vss   cparasitic c=5f
xwop   outp  vss   cparasitic c=15f
xwon   outn  vss   cparasitic c=15f

* common-mode DC loop, open above a fraction of a hertz
ecm    dccm  vss   vol='(v(outp) + v(outn))/2 + v(vbc2) - v(vcmo2)'
lcm    dccm  cmc   1e12
.ends ring1

* ============================================================================
* Differential loop, cut between the gate and plate ports
* ============================================================================
* The op-amp gate ports of int1_core take their DC level from the outputs
* and their AC drive through 1 F. A second op-amp with its own DC loop loads
* the plate ports as the op-amp input does.
.subckt cut1 vgp vgn gp gn outp outn ibfn ibsn speed vcmi vcmo vbc vdd vss
+ injp injn

* gate drive
ebp    dcp   vss   vol='v(outn) + v(vcmi) - v(vcmo)'
ebn    dcn   vss   vol='v(outp) + v(vcmi) - v(vcmo)'
lbp    dcp   gn    1e12
lbn    dcn   gp    1e12
cap    injp  gn    1
can    injn  gp    1

* virtual-ground load
xload  vgn   vgp   lop   lon   lcmc  ibfn  ibsn  speed vdd   vdd   vss   ota
elp    dlp   vss   vol='v(lop) + v(vcmi) - v(vcmo)'
eln    dln   vss   vol='v(lon) + v(vcmi) - v(vcmo)'
llp    dlp   vgp   1e12
lln    dln   vgn   1e12
elcm   dlcm  vss   vol='(v(lop) + v(lon))/2 + v(vbc) - v(vcmo)'
llcm   dlcm  lcmc  1e12
lzlp   xload.zp ibsn 1e12
lzln   xload.zn ibsn 1e12
.ends cut1

* ============================================================================
* Supply, bias and sources
* ============================================================================
vdd    vdd   0     {vdd}
vspeed spd   0     {speed*vdd}
rspeed spd   speed 50

* one bias cell for the integrators of the common-mode loops and one for
* those of the differential loops; the op-amps that only load the virtual
* grounds take ideal sinks, because a third bias cell
* stops the operating point from converging at slow_cold at speed 0
ibias1 ib1   0     5u
rbias1 ib1   0     10meg
xbias1 ib1   speed ibf1 ibs1 ibf2 ibs2 vcmi vcmo vbc vdd 0 bias
ibias2 ib2   0     5u
rbias2 ib2   0     10meg
xbias2 ib2   speed ibf3 ibs3 ibf4 ibs4 vcmi2 vcmo2 vbc2 vdd 0 bias

* The DC loops of the bench take their levels from vcmi2, vcmo2 and vbc2,
* which no switch loads. Taken from vcmi and vcmo, they let the search fail
* at slow_cold at speed 0.

iloadf5 ibf5 0    {speed > 0.5 ? 2u : 2u/6}
iloads5 ibs5 0    {speed > 0.5 ? 2u : 2u/6}
iloadf6 ibf6 0    {speed > 0.5 ? 2u : 2u/6}
iloads6 ibs6 0    {speed > 0.5 ? 2u : 2u/6}

vin    inm   0     {vdd/2}
rinp   inm   inp   1k
rinn   inm   inn   1k
vrp    refpm 0     {vdd/2 + 0.25}
vrn    refnm 0     {vdd/2 - 0.25}
rrp    refpm refp  100
rrn    refnm refn  100

vdp    injp  0     dc 0 ac 0.5
vdn    injn  0     dc 0 ac -0.5
vcm1   cmco1 cmcf1 dc 0 ac 0
vcm2   cmco2 cmcf2 dc 0 ac 0

* ============================================================================
* Common-mode loops on int1_core, cut at cmc
* ============================================================================
* The gate and plate ports are joined here, as in int1.
xc1    bp1 bn1 tp1 tn1 vp1 vn1 vp1 vn1 op1 on1 cmco1 ibf1 ibs1 speed vdd vdd 0 int1_core
xr1    bp1 bn1 tp1 tn1 vp1 vn1 op1 on1 cmcf1 inp inn refp refn vcmi vcmo vbc vcmo2 vbc2 vdd 0 ring1 ph1=1
ev1p   dv1p  0     vol='v(op1) + v(vcmi2) - v(vcmo2)'
ev1n   dv1n  0     vol='v(on1) + v(vcmi2) - v(vcmo2)'
lv1p   dv1p  vp1   1e12
lv1n   dv1n  vn1   1e12
lz1p   xc1.xota.zp ibs1 1e12
lz1n   xc1.xota.zn ibs1 1e12

xc2    bp2 bn2 tp2 tn2 vp2 vn2 vp2 vn2 op2 on2 cmco2 ibf2 ibs2 speed vdd vdd 0 int1_core
xr2    bp2 bn2 tp2 tn2 vp2 vn2 op2 on2 cmcf2 inp inn refp refn vcmi vcmo vbc vcmo2 vbc2 vdd 0 ring1 ph1=0
ev2p   dv2p  0     vol='v(op2) + v(vcmi2) - v(vcmo2)'
ev2n   dv2n  0     vol='v(on2) + v(vcmi2) - v(vcmo2)'
lv2p   dv2p  vp2   1e12
lv2n   dv2n  vn2   1e12
lz2p   xc2.xota.zp ibs2 1e12
lz2n   xc2.xota.zn ibs2 1e12

* ============================================================================
* Differential loops
* ============================================================================
* da1 and dz1 are the gate ports gn and gp, dp1 and dq1 the plate ports vgp
* and vgn.
xd1    db1 dn1 dt1 du1 dp1 dq1 dz1 da1 do1 dr1 dc1 ibf3 ibs3 speed vdd vdd 0 int1_core
xu1    dp1 dq1 dz1 da1 do1 dr1 ibf5 ibs5 speed vcmi2 vcmo2 vbc2 vdd 0 injp injn cut1
xq1    db1 dn1 dt1 du1 dp1 dq1 do1 dr1 dc1 inp inn refp refn vcmi vcmo vbc vcmo2 vbc2 vdd 0 ring1 ph1=1
lzd1p  xd1.xota.zp ibs3 1e12
lzd1n  xd1.xota.zn ibs3 1e12

xd2    db2 dn2 dt2 du2 dp2 dq2 dz2 da2 do2 dr2 dc2 ibf4 ibs4 speed vdd vdd 0 int1_core
xu2    dp2 dq2 dz2 da2 do2 dr2 ibf6 ibs6 speed vcmi2 vcmo2 vbc2 vdd 0 injp injn cut1
xq2    db2 dn2 dt2 du2 dp2 dq2 do2 dr2 dc2 inp inn refp refn vcmi vcmo vbc vcmo2 vbc2 vdd 0 ring1 ph1=0
lzd2p  xd2.xota.zp ibs4 1e12
lzd2n  xd2.xota.zn ibs4 1e12

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- operating point
* When gmin and source stepping both fail, ngspice falls back to a short
* transient and takes its last point as the operating point. The 1e12 H
* ties are open in that transient, so a tie that carries a voltage marks a
* point that is not a DC solution, and the bench stops there. Every
* analysis below searches again from zero, so the bench also stops when
* the search fails instead of failing three times.
let found = 0
op
let found = found + length(v(vdd))
if found > 0
  let ties = abs(v(dv1p) - v(vp1)) + abs(v(dv1n) - v(vn1)) + abs(v(dv2p) - v(vp2))
  let ties = ties + abs(v(dv2n) - v(vn2)) + abs(v(xr1.dccm) - v(cmcf1)) + abs(v(xr2.dccm) - v(cmcf2))
  let ties = ties + abs(v(xq1.dccm) - v(dc1)) + abs(v(xq2.dccm) - v(dc2))
  let ties = ties + abs(v(xu1.dcp) - v(da1)) + abs(v(xu1.dcn) - v(dz1)) + abs(v(xu1.dlp) - v(dp1))
  let ties = ties + abs(v(xu1.dln) - v(dq1)) + abs(v(xu2.dcp) - v(da2)) + abs(v(xu2.dcn) - v(dz2))
  let ties = ties + abs(v(xu2.dlp) - v(dp2)) + abs(v(xu2.dln) - v(dq2))
  echo int1_loop: voltage across the ties $&ties V
  if ties > 1e-9
    echo int1_loop: the operating point is not a DC solution
    quit 1
  end
end
if found < 1
  echo int1_loop: no operating point
  quit 1
end

let cm_p1 = (v(op1) + v(on1))/2 - v(vcmo)
let cm_p2 = (v(op2) + v(on2))/2 - v(vcmo)
let cm_dm_p1 = (v(do1) + v(dr1))/2 - v(vcmo)
let cm_dm_p2 = (v(do2) + v(dr2))/2 - v(vcmo)
wrdata loop_op.dat cm_p1 cm_p2 cm_dm_p1 cm_dm_p2

ac dec 40 1e3 2e9
let t_p1 = -(v(dq1) - v(dp1))/(v(da1) - v(dz1))
let t_p2 = -(v(dq2) - v(dp2))/(v(da2) - v(dz2))
wrdata loop_dm.dat t_p1 t_p2

alter vdp acmag=0
alter vdn acmag=0
alter vcm1 acmag=1
alter vcm2 acmag=1
ac dec 40 1e3 2e9
let t_p1 = -v(cmcf1)/v(cmco1)
let t_p2 = -v(cmcf2)/v(cmco2)
wrdata loop_cm.dat t_p1 t_p2
.endc

.end
