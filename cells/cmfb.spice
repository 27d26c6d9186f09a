* ============================================================================
* cmfb.spice  switched-capacitor common-mode feedback
* ============================================================================
* The kit subcircuits compute junction areas and perimeters from w and ng.

.subckt cmfb outp outn cmc vcmo vbc p1 p1b p2 p2b vdd vss

* ---------------------------------------------------------------- sense caps
xcsp   cmc   outp  cap_cmim w=8.2u l=8.2u          $ 100 fF
xcsn   cmc   outn  cap_cmim w=8.2u l=8.2u

* ---------------------------------------------------------------- refresh caps
* Charged to vcmo - vbc in p2 and placed across the sense caps in p1, so the
* refresh never loads an integrator in its integration phase.
xcrp   rtp   rbp   cap_cmim w=5.8u l=5.8u          $ 50 fF
xcrn   rtn   rbn   cap_cmim w=5.8u l=5.8u

* ---------------------------------------------------------------- p1 switches
xs1pn  rbp   p1    outp  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum, low injection
xs1pp  rbp   p1b   outp  vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
xs1nn  rbn   p1    outn  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1np  rbn   p1b   outn  vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
xt1pn  rtp   p1    cmc   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
xt1pp  rtp   p1b   cmc   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
xt1nn  rtn   p1    cmc   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
xt1np  rtn   p1b   cmc   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1

* ---------------------------------------------------------------- p2 switches
xs2pn  rbp   p2    vcmo  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2pp  rbp   p2b   vcmo  vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
xs2nn  rbn   p2    vcmo  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2np  rbn   p2b   vcmo  vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
xt2pn  rtp   p2    vbc   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2pp  rtp   p2b   vbc   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
xt2nn  rtn   p2    vbc   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2np  rtn   p2b   vbc   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1

.ends cmfb
