* ============================================================================
* dacgate.spice  DAC switch phase select
* ============================================================================
* The kit subcircuit computes junction areas and perimeters from w and ng.

.subckt dacgate d db p2d dp dpb dn dnb vdd vss

* ---------------------------------------------------------------- dp select
* NAND outputs dpb and dnb drive the PMOS halves of the DAC gates of both
* integrators, about 0.15 pF with wiring
XMpa1n  dpb   d     spa   vss  sg13_lv_nmos w=4u   l=0.13u ng=1   $ series pair, doubled
XMpa2n  spa   p2d   vss   vss  sg13_lv_nmos w=4u   l=0.13u ng=1   $ series pair, doubled
XMpa1p  dpb   d     vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1
XMpa2p  dpb   p2d   vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1

* dp and dn drive the NMOS halves, about 0.1 pF with wiring
XMpin   dp    dpb   vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMpip   dp    dpb   vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1

* ---------------------------------------------------------------- dn select
XMna1n  dnb   db    sna   vss  sg13_lv_nmos w=4u   l=0.13u ng=1   $ series pair, doubled
XMna2n  sna   p2d   vss   vss  sg13_lv_nmos w=4u   l=0.13u ng=1   $ series pair, doubled
XMna1p  dnb   db    vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1
XMna2p  dnb   p2d   vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1

XMnin   dn    dnb   vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMnip   dn    dnb   vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1

.ends dacgate
