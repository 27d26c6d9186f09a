* ============================================================================
* clkgen.spice  two-phase non-overlap clock generator
* ============================================================================
* The kit subcircuit computes junction areas and perimeters from w and ng.
*
* Each phase falls first, its delayed copy follows through the long-channel
* chain, and only then does the other NAND release. The feedback is taken
* from the driven p1db and p2db outputs, so the next phase waits for the
* delayed phase itself, not for an internal copy of it.

.subckt clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* ---------------------------------------------------------------- clock input
XMclkn  clkb  clk   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ drives one NAND input
XMclkp  clkb  clk   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ drives one NAND input

* ============================================================================
* phase 1
* ============================================================================

* NAND of clk and p2db
XMa1n   na    clk   sa    vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ series pair, 2u keeps the NAND fast
XMa2n   sa    p2db  vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ series pair, 2u keeps the NAND fast
XMa1p   na    clk   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ equal rise and fall
XMa2p   na    p2db  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ equal rise and fall

* p1 driver, sized for about 0.4 pF: top-plate switches and CMFB of both
* integrators, the comparator clock and wiring
XMp1n   p1    na    vss   vss  sg13_lv_nmos w=6u   l=0.13u ng=2
XMp1p   p1    na    vdd   vdd  sg13_lv_pmos w=12u  l=0.13u ng=4

* p1b driver, same load as p1 less the comparator
XMa3n   ma    na    vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ predriver
XMa3p   ma    na    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ predriver
XMp1bn  p1b   ma    vss   vss  sg13_lv_nmos w=6u   l=0.13u ng=2
XMp1bp  p1b   ma    vdd   vdd  sg13_lv_pmos w=12u  l=0.13u ng=4

* delay chain, six long-channel stages
XMad1n  da1   na    vss   vss  sg13_lv_nmos w=0.5u l=1.5u  ng=1   $ about 0.7 ns a stage
XMad1p  da1   na    vdd   vdd  sg13_lv_pmos w=1u   l=1.5u  ng=1   $ about 0.7 ns a stage
XMad2n  da2   da1   vss   vss  sg13_lv_nmos w=0.5u l=1.5u  ng=1
XMad2p  da2   da1   vdd   vdd  sg13_lv_pmos w=1u   l=1.5u  ng=1
XMad3n  da3   da2   vss   vss  sg13_lv_nmos w=0.5u l=1.5u  ng=1
XMad3p  da3   da2   vdd   vdd  sg13_lv_pmos w=1u   l=1.5u  ng=1
XMad4n  da4   da3   vss   vss  sg13_lv_nmos w=0.5u l=1.5u  ng=1
XMad4p  da4   da3   vdd   vdd  sg13_lv_pmos w=1u   l=1.5u  ng=1
XMad5n  da5   da4   vss   vss  sg13_lv_nmos w=0.5u l=1.5u  ng=1
XMad5p  da5   da4   vdd   vdd  sg13_lv_pmos w=1u   l=1.5u  ng=1
XMad6n  da6   da5   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ sharp edge into the driver
XMad6p  da6   da5   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ sharp edge into the driver

* p1d driver, sized for about 0.3 pF: input transmission gates of both
* integrators and wiring
XMp1dn  p1d   da6   vss   vss  sg13_lv_nmos w=6u   l=0.13u ng=2
XMp1dp  p1d   da6   vdd   vdd  sg13_lv_pmos w=12u  l=0.13u ng=4

* p1db driver, same load plus the phase-2 NAND
XMa7n   da7   da6   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ predriver
XMa7p   da7   da6   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ predriver
XMp1dbn p1db  da7   vss   vss  sg13_lv_nmos w=6u   l=0.13u ng=2
XMp1dbp p1db  da7   vdd   vdd  sg13_lv_pmos w=12u  l=0.13u ng=4

* ============================================================================
* phase 2
* ============================================================================

* NAND of clkb and p1db
XMb1n   nb    clkb  sb    vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ series pair, 2u keeps the NAND fast
XMb2n   sb    p1db  vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ series pair, 2u keeps the NAND fast
XMb1p   nb    clkb  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ equal rise and fall
XMb2p   nb    p1db  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ equal rise and fall

* p2 driver, sized for about 0.4 pF: virtual-ground switches and CMFB of
* both integrators and wiring
XMp2n   p2    nb    vss   vss  sg13_lv_nmos w=6u   l=0.13u ng=2
XMp2p   p2    nb    vdd   vdd  sg13_lv_pmos w=12u  l=0.13u ng=4

* p2b driver, same load as p2
XMb3n   mb    nb    vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ predriver
XMb3p   mb    nb    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ predriver
XMp2bn  p2b   mb    vss   vss  sg13_lv_nmos w=6u   l=0.13u ng=2
XMp2bp  p2b   mb    vdd   vdd  sg13_lv_pmos w=12u  l=0.13u ng=4

* delay chain, six long-channel stages
XMbd1n  db1   nb    vss   vss  sg13_lv_nmos w=0.5u l=1.5u  ng=1   $ about 0.7 ns a stage
XMbd1p  db1   nb    vdd   vdd  sg13_lv_pmos w=1u   l=1.5u  ng=1   $ about 0.7 ns a stage
XMbd2n  db2   db1   vss   vss  sg13_lv_nmos w=0.5u l=1.5u  ng=1
XMbd2p  db2   db1   vdd   vdd  sg13_lv_pmos w=1u   l=1.5u  ng=1
XMbd3n  db3   db2   vss   vss  sg13_lv_nmos w=0.5u l=1.5u  ng=1
XMbd3p  db3   db2   vdd   vdd  sg13_lv_pmos w=1u   l=1.5u  ng=1
XMbd4n  db4   db3   vss   vss  sg13_lv_nmos w=0.5u l=1.5u  ng=1
XMbd4p  db4   db3   vdd   vdd  sg13_lv_pmos w=1u   l=1.5u  ng=1
XMbd5n  db5   db4   vss   vss  sg13_lv_nmos w=0.5u l=1.5u  ng=1
XMbd5p  db5   db4   vdd   vdd  sg13_lv_pmos w=1u   l=1.5u  ng=1
XMbd6n  db6   db5   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ sharp edge into the driver
XMbd6p  db6   db5   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ sharp edge into the driver

* p2d driver, sized for about 0.1 pF: the two DAC gates and wiring
XMp2dn  p2d   db6   vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMp2dp  p2d   db6   vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1

* p2db driver, the phase-1 NAND and wiring
XMb7n   db7   db6   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ predriver
XMb7p   db7   db6   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ predriver
XMp2dbn p2db  db7   vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMp2dbp p2db  db7   vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1

.ends clkgen
