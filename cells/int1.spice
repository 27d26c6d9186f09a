* ============================================================================
* int1.spice  first integrator with switches, reset and CMFB
* ============================================================================
* The kit subcircuits compute junction areas and perimeters from w and ng.

.subckt int1 inp inn refp refn dp dpb dn dnb outp outn p1 p1b p1d p1db
+ p2 p2b p2d p2db rst rstb store_rstb vcmi vcmo vbc ibf ibs speed vdd vss

* ---------------------------------------------------------------- input sampling
* Both halves are near threshold at the input common mode at slow_cold
* (6.6 kohm there), so seven time constants with Cs1 and the 1 kohm source
* still take only 80 ns of the p1 window.
xsinp   botp  p1d   inp   vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xsipp   botp  p1db  inp   vdd  sg13_lv_pmos w=16u  l=0.13u ng=4
xsinn   botn  p1d   inn   vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xsipn   botn  p1db  inn   vdd  sg13_lv_pmos w=16u  l=0.13u ng=4

* ---------------------------------------------------------------- reference switches
* The references sit 0.25 V off mid-rail, where one half is well on (0.41
* kohm at slow_cold), so the gates add 0.6 ns to the p2 time constant.
xdppn   botp  dp    refp  vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xdppp   botp  dpb   refp  vdd  sg13_lv_pmos w=16u  l=0.13u ng=4
xdpnn   botn  dp    refn  vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xdpnp   botn  dpb   refn  vdd  sg13_lv_pmos w=16u  l=0.13u ng=4
xdnpn   botp  dn    refn  vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xdnpp   botp  dnb   refn  vdd  sg13_lv_pmos w=16u  l=0.13u ng=4
xdnnn   botn  dn    refp  vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xdnnp   botn  dnb   refp  vdd  sg13_lv_pmos w=16u  l=0.13u ng=4

* ---------------------------------------------------------------- top-plate switches
* 0.5 kohm at vcmi at slow_cold, 0.8 ns with Cs1. Their channel charge
* (about 4 fC) is signal independent and cancels between the sides.
xt1p    topp  p1    vcmi  vss  sg13_lv_nmos w=4u   l=0.13u ng=1
xt1n    topn  p1    vcmi  vss  sg13_lv_nmos w=4u   l=0.13u ng=1
xt2p    topp  p2    vgp   vss  sg13_lv_nmos w=4u   l=0.13u ng=1
xt2n    topn  p2    vgn   vss  sg13_lv_nmos w=4u   l=0.13u ng=1

* ---------------------------------------------------------------- reset
* The virtual grounds are held at vcmi, so the PMOS pair keeps its tail, and
* the outputs are shorted to each other but not tied to a level. The CMFB
* keeps running and holds their common mode, so Ci starts from the charge
* the CMFB settles to. A forced cmc would leave the common mode open loop,
* and the output PMOS would then push tens of uA into any tie.
xrgp    vgp   rst   vcmi  vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ 1 kohm, Ci1 plate settles well inside one phase
xrgn    vgn   rst   vcmi  vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ 1 kohm, Ci1 plate settles well inside one phase
xrsn    outp  rst   outn  vss  sg13_lv_nmos w=8u   l=0.13u ng=2   $ 0.5 kohm typical, 6.6 kohm at slow_cold
xrsp    outp  rstb  outn  vdd  sg13_lv_pmos w=16u  l=0.13u ng=4   $ 0.5 kohm typical, 6.6 kohm at slow_cold

* ---------------------------------------------------------------- core and CMFB
* The op-amp gate ports take the plate nets vgp and vgn directly. The
* class-AB store restore follows store_rstb, which ends one cycle after the
* reset, so CBAT keeps the Y of the closed loop and not that of the reset.
xcore   botp  botn  topp  topn  vgp  vgn  vgp  vgn  outp  outn  cmc  ibf  ibs  speed  store_rstb  vdd  vss  int1_core
xcmfb   outp  outn  cmc   vcmo  vbc  p1   p1b   p2    p2b  vdd  vss  cmfb

* ---------------------------------------------------------------- wire loads
* estimated wire loads: switch rows to the capacitor array
xwbp    botp  vss   cparasitic c=15f
xwbn    botn  vss   cparasitic c=15f
xwcm    cmc   vss   cparasitic c=5f

.ends int1
