* ============================================================================
* int2.spice  second integrator with switches, reset and CMFB
* ============================================================================
* The kit subcircuits compute junction areas and perimeters from w and ng.

.subckt int2 inp inn refp refn dp dpb dn dnb outp outn p1 p1b p1d p1db
+ p2 p2b p2d p2db rst rstb store_rstb vcmi vcmo vbc ibf ibs speed vdd vss

* ---------------------------------------------------------------- input sampling
* Cs2 is one unit, so quarter-size gates settle as fast as those of int1
* and load its output less.
xsinp   botp  p1d   inp   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xsipp   botp  p1db  inp   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1
xsinn   botn  p1d   inn   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xsipn   botn  p1db  inn   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1

* ---------------------------------------------------------------- reference switches
xdppn   botp  dp    refp  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xdppp   botp  dpb   refp  vdd  sg13_lv_pmos w=4u   l=0.13u ng=1
xdpnn   botn  dp    refn  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xdpnp   botn  dpb   refn  vdd  sg13_lv_pmos w=4u   l=0.13u ng=1
xdnpn   botp  dn    refn  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xdnpp   botp  dnb   refn  vdd  sg13_lv_pmos w=4u   l=0.13u ng=1
xdnnn   botn  dn    refp  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xdnnp   botn  dnb   refp  vdd  sg13_lv_pmos w=4u   l=0.13u ng=1

* ---------------------------------------------------------------- top-plate switches
xt1p    topp  p1    vcmi  vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ 2 kohm at slow_cold, 0.5 ns with one unit
xt1n    topn  p1    vcmi  vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ 2 kohm at slow_cold, 0.5 ns with one unit
xt2p    topp  p2    vgp   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ 2 kohm at slow_cold, 0.5 ns with one unit
xt2n    topn  p2    vgn   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ 2 kohm at slow_cold, 0.5 ns with one unit

* ---------------------------------------------------------------- reset
* The virtual grounds are held at vcmi, so the PMOS pair keeps its tail, and
* the outputs are shorted to each other but not tied to a level. The CMFB
* keeps running and holds their common mode, so Ci starts from the charge
* the CMFB settles to. A forced cmc would leave the common mode open loop,
* and the output PMOS would then push tens of uA into any tie.
xrgp    vgp   rst   vcmi  vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ as int1
xrgn    vgn   rst   vcmi  vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ as int1
xrsn    outp  rst   outn  vss  sg13_lv_nmos w=4u   l=0.13u ng=1   $ half of int1 for the smaller Ci2
xrsp    outp  rstb  outn  vdd  sg13_lv_pmos w=8u  l=0.13u ng=2   $ half of int1 for the smaller Ci2

* ---------------------------------------------------------------- op-amp and CMFB
* The class-AB store restore follows store_rstb, as in int1.
xota    vgn   vgp   outp  outn  cmc  ibf  ibs  speed  store_rstb  vdd  vss  ota
xcmfb   outp  outn  cmc   vcmo  vbc  p1   p1b  p2     p2b  vdd  vss  cmfb

* ---------------------------------------------------------------- Cs2 and Ci2
* Unit cap_cmim of 250 fF, top plates on the virtual-ground side.
xcsp    topp  botp  cap_cmim w=12.9u l=12.9u
xcsn    topn  botn  cap_cmim w=12.9u l=12.9u
xcip1   vgp   outp  cap_cmim w=12.9u l=12.9u
xcip2   vgp   outp  cap_cmim w=12.9u l=12.9u
xcin1   vgn   outn  cap_cmim w=12.9u l=12.9u
xcin2   vgn   outn  cap_cmim w=12.9u l=12.9u

* ---------------------------------------------------------------- wire loads
* estimated wire loads: switch rows and the small capacitor array
xwbp    botp  vss   cparasitic c=10f
xwbn    botn  vss   cparasitic c=10f
xwtp    topp  vss   cparasitic c=10f
xwtn    topn  vss   cparasitic c=10f
xwvp    vgp   vss   cparasitic c=10f
xwvn    vgn   vss   cparasitic c=10f
xwop    outp  vss   cparasitic c=15f
xwon    outn  vss   cparasitic c=15f
xwcm    cmc   vss   cparasitic c=5f

.ends int2
