int2_loop  second integrator loop gain in both phases
* ============================================================================
* int2_loop.sp  second integrator loop gain in both phases
* ============================================================================

.param speed = 1

* The kit's PSP103 has no Newton step limiting, and a plain Newton solve
* from zero wanders for minutes here. The search therefore starts with gmin
* stepping, whose steps may take more than the default 50 iterations. With
* the Sparse solver the last step, to no gmin, failed at slow_cold, and KLU
* solves it.
.option noopiter itl1=400 itl2=400 klu

* Each op-amp's class-AB node Z is tied to its ibs diode through 1e12 H,
* beside RLarge, because the search fails at slow_cold at speed 1 without
* the tie. The tie carries only the gate leakage of the output PMOS and
* moves Z by less than 0.2 mV.

.include cells/ota.spice
.include cells/cmfb.spice
.include cells/bias.spice

* ============================================================================
* Switches and loads around the second integrator
* ============================================================================
* The integrator is held in one phase with static gates, ph1 = 1 for p1 and
* 0 for p2, with d = 1. Switch sizes, reset switches and wire loads are those
* of int2. The comparator is stood in for by a copy of its input transistor
* on each output, conducting with its drain at vdd, which gives a gate load
* close to the comparator's own. The comparator itself has no operating point
* that ngspice finds reliably here (a floating tail in reset and a bistable
* latch).
.subckt ring2 botp botn topp topn vgp vgn outp outn cmc refp refn
+ vcmi vcmo vbc vcmo2 vbc2 vdd vss ph1=1
vg1    g1    vss   {ph1*vdd}
vg1b   g1b   vss   {(1 - ph1)*vdd}
vg2    g2    vss   {(1 - ph1)*vdd}
vg2b   g2b   vss   {ph1*vdd}
vrs    rs    vss   0
vrsb   rsb   vss   {vdd}

* input sampling from the first integrator, held at vcmo
xsinp  botp  g1    vcmo  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xsipp  botp  g1b   vcmo  vdd   sg13_lv_pmos w=4u  l=0.13u ng=1
xsinn  botn  g1    vcmo  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xsipn  botn  g1b   vcmo  vdd   sg13_lv_pmos w=4u  l=0.13u ng=1

* references, dp on in p2 and dn off
xdppn  botp  g2    refp  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xdppp  botp  g2b   refp  vdd   sg13_lv_pmos w=4u  l=0.13u ng=1
xdpnn  botn  g2    refn  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xdpnp  botn  g2b   refn  vdd   sg13_lv_pmos w=4u  l=0.13u ng=1
xdnpn  botp  vss   refn  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xdnpp  botp  vdd   refn  vdd   sg13_lv_pmos w=4u  l=0.13u ng=1
xdnnn  botn  vss   refp  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xdnnp  botn  vdd   refp  vdd   sg13_lv_pmos w=4u  l=0.13u ng=1

* top plates
xt1p   topp  g1    vcmi  vss   sg13_lv_nmos w=1u  l=0.13u ng=1
xt1n   topn  g1    vcmi  vss   sg13_lv_nmos w=1u  l=0.13u ng=1
xt2p   topp  g2    vgp   vss   sg13_lv_nmos w=1u  l=0.13u ng=1
xt2n   topn  g2    vgn   vss   sg13_lv_nmos w=1u  l=0.13u ng=1

* reset, off
xrgp   vgp   rs    vcmi  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xrgn   vgn   rs    vcmi  vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xropn  outp  rs    vcmo  vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xropp  outp  rsb   vcmo  vdd   sg13_lv_pmos w=8u  l=0.13u ng=2
xronn  outn  rs    vcmo  vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xronp  outn  rsb   vcmo  vdd   sg13_lv_pmos w=8u  l=0.13u ng=2
xrcm   cmc   rs    vbc   vss   sg13_lv_nmos w=1u  l=0.13u ng=1

xcmfb  outp  outn  cmc   vcmo  vbc   g1    g1b   g2    g2b   vdd   vss   cmfb
xcmpp  vdd   outp  vss   vss   sg13_lv_nmos w=4u l=0.26u ng=2
xcmpn  vdd   outn  vss   vss   sg13_lv_nmos w=4u l=0.26u ng=2

* estimated wire loads, as in int2
xwbp   botp  vss   cparasitic c=10f
xwbn   botn  vss   cparasitic c=10f
xwtp   topp  vss   cparasitic c=10f
xwtn   topn  vss   cparasitic c=10f
xwvp   vgp   vss   cparasitic c=10f
xwvn   vgn   vss   cparasitic c=10f
xwop   outp  vss   cparasitic c=15f
xwon   outn  vss   cparasitic c=15f
xwcm   cmc   vss   cparasitic c=5f

* common-mode DC loop, open above a fraction of a hertz
ecm    dccm  vss   vol='(v(outp) + v(outn))/2 + v(vbc2) - v(vcmo2)'
lcm    dccm  cmc   1e12

.ends ring2

* ============================================================================
* Op-amp and capacitors of the second integrator
* ============================================================================
.subckt core2 botp botn topp topn vgp vgn outp outn cmc ibf ibs speed vdd vss
xota   vgn   vgp   outp  outn  cmc   ibf   ibs   speed vdd   vdd   vss   ota
xcsp1   topp  botp  cap_cmim w=12.9u l=12.9u
xcsn1   topn  botn  cap_cmim w=12.9u l=12.9u
xcip1   vgp   outp  cap_cmim w=12.9u l=12.9u
xcip2   vgp   outp  cap_cmim w=12.9u l=12.9u
xcin1   vgn   outn  cap_cmim w=12.9u l=12.9u
xcin2   vgn   outn  cap_cmim w=12.9u l=12.9u
lzp     xota.zp ibs 1e12
lzn     xota.zn ibs 1e12
.ends core2

* ============================================================================
* Differential loop, cut at the op-amp gate
* ============================================================================
* The op-amp is driven at its gates, and a second op-amp with its own DC
* loop loads the virtual grounds as the op-amp input does.
.subckt dm2 botp botn topp topn vgp vgn outp outn cmc ibf ibs ibfn ibsn
+ speed vcmi vcmo vbc vdd vss injp injn ap an
xota   ap    an    outp  outn  cmc   ibf   ibs   speed vdd   vdd   vss   ota
xcsp1   topp  botp  cap_cmim w=12.9u l=12.9u
xcsn1   topn  botn  cap_cmim w=12.9u l=12.9u
xcip1   vgp   outp  cap_cmim w=12.9u l=12.9u
xcip2   vgp   outp  cap_cmim w=12.9u l=12.9u
xcin1   vgn   outn  cap_cmim w=12.9u l=12.9u
xcin2   vgn   outn  cap_cmim w=12.9u l=12.9u

* gate drive: DC from the outputs, AC through 1 F
ebp    dcp   vss   vol='v(outn) + v(vcmi) - v(vcmo)'
ebn    dcn   vss   vol='v(outp) + v(vcmi) - v(vcmo)'
lbp    dcp   ap    1e12
lbn    dcn   an    1e12
cap    injp  ap    1
can    injn  an    1

* virtual-ground load
xload  vgn   vgp   lop   lon   lcmc  ibfn  ibsn  speed vdd   vdd   vss   ota
elp    dlp   vss   vol='v(lop) + v(vcmi) - v(vcmo)'
eln    dln   vss   vol='v(lon) + v(vcmi) - v(vcmo)'
llp    dlp   vgp   1e12
lln    dln   vgn   1e12
elcm   dlcm  vss   vol='(v(lop) + v(lon))/2 + v(vbc) - v(vcmo)'
llcm   dlcm  lcmc  1e12

lzp    xota.zp ibs 1e12
lzn    xota.zn ibs 1e12
lzlp   xload.zp ibsn 1e12
lzln   xload.zn ibsn 1e12
.ends dm2

* ============================================================================
* Supply, bias and sources
* ============================================================================
vdd    vdd   0     {vdd}
vspeed spd   0     {speed*vdd}
rspeed spd   speed 50

* one bias cell for the integrators and one for the copies; the op-amps that
* only load the virtual grounds take ideal sinks, because a third bias cell
* stops the operating point from converging at slow_cold at speed 0
ibias1 ib1   0     5u
rbias1 ib1   0     10meg
xbias1 ib1   speed ibf1 ibs1 ibf2 ibs2 vcmi vcmo vbc vdd 0 bias
ibias2 ib2   0     5u
rbias2 ib2   0     10meg
xbias2 ib2   speed ibf3 ibs3 ibf4 ibs4 vcmi2 vcmo2 vbc2 vdd 0 bias

* The DC loops of the bench take their levels from vcmi2, vcmo2 and vbc2,
* which no switch loads. Taken from vcmi and vcmo, they let the search fail
* at slow_cold at speed 1.

iloadf5 ibf5 0    {speed > 0.5 ? 2u : 2u/6}
iloads5 ibs5 0    {speed > 0.5 ? 2u : 2u/6}
iloadf6 ibf6 0    {speed > 0.5 ? 2u : 2u/6}
iloads6 ibs6 0    {speed > 0.5 ? 2u : 2u/6}

vrp    refpm 0     {vdd/2 + 0.25}
vrn    refnm 0     {vdd/2 - 0.25}
rrp    refpm refp  100
rrn    refnm refn  100

vdp    injp  0     dc 0 ac 0.5
vdn    injn  0     dc 0 ac -0.5
vcm1   cmco1 cmcf1 dc 0 ac 0
vcm2   cmco2 cmcf2 dc 0 ac 0

* ============================================================================
* Common-mode loops, cut at cmc
* ============================================================================
xc1    bp1 bn1 tp1 tn1 vp1 vn1 op1 on1 cmco1 ibf2 ibs2 speed vdd 0 core2
xr1    bp1 bn1 tp1 tn1 vp1 vn1 op1 on1 cmcf1 refp refn vcmi vcmo vbc vcmo2 vbc2 vdd 0 ring2 ph1=1
ev1p   dv1p  0     vol='v(op1) + v(vcmi2) - v(vcmo2)'
ev1n   dv1n  0     vol='v(on1) + v(vcmi2) - v(vcmo2)'
lv1p   dv1p  vp1   1e12
lv1n   dv1n  vn1   1e12

xc2    bp2 bn2 tp2 tn2 vp2 vn2 op2 on2 cmco2 ibf1 ibs1 speed vdd 0 core2
xr2    bp2 bn2 tp2 tn2 vp2 vn2 op2 on2 cmcf2 refp refn vcmi vcmo vbc vcmo2 vbc2 vdd 0 ring2 ph1=0
ev2p   dv2p  0     vol='v(op2) + v(vcmi2) - v(vcmo2)'
ev2n   dv2n  0     vol='v(on2) + v(vcmi2) - v(vcmo2)'
lv2p   dv2p  vp2   1e12
lv2n   dv2n  vn2   1e12

* ============================================================================
* Differential loops
* ============================================================================
xd1    db1 dn1 dt1 du1 dp1 dq1 do1 dr1 dc1 ibf3 ibs3 ibf5 ibs5 speed vcmi2 vcmo2 vbc2 vdd 0
+      injp injn da1 dz1 dm2
xq1    db1 dn1 dt1 du1 dp1 dq1 do1 dr1 dc1 refp refn vcmi vcmo vbc vcmo2 vbc2 vdd 0 ring2 ph1=1

xd2    db2 dn2 dt2 du2 dp2 dq2 do2 dr2 dc2 ibf4 ibs4 ibf6 ibs6 speed vcmi2 vcmo2 vbc2 vdd 0
+      injp injn da2 dz2 dm2
xq2    db2 dn2 dt2 du2 dp2 dq2 do2 dr2 dc2 refp refn vcmi vcmo vbc vcmo2 vbc2 vdd 0 ring2 ph1=0

.control
set wr_singlescale
set wr_vecnames
op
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
