* ============================================================================
* comparator.spice  StrongARM latch with NAND SR latch
* ============================================================================
* The kit subcircuit computes junction areas and perimeters from w and ng.

.subckt comparator inp inn clk q qb vdd vss

* ---------------------------------------------------------------- StrongARM
* Input pair at L = 0.26u for a few mV of offset, which the second
* integrator's gain makes negligible.
XMtail  tail  clk   vss   vss  sg13_lv_nmos w=4u   l=0.13u ng=2   $ decision in about 1 ns at slow_cold
XMinp   xp    inp   tail  vss  sg13_lv_nmos w=4u   l=0.26u ng=2
XMinn   xn    inn   tail  vss  sg13_lv_nmos w=4u   l=0.26u ng=2

* cross-coupled pair, sp falls when inp is above inn
XMlpn   sp    sn    xp    vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ minimum length for regeneration
XMlnn   sn    sp    xn    vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ minimum length for regeneration
XMlpp   sp    sn    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ minimum length for regeneration
XMlnp   sn    sp    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ minimum length for regeneration

* precharge while clk is low
XMrsp   sp    clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ precharge, light load on the latch
XMrsn   sn    clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ precharge, light load on the latch
XMrxp   xp    clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ precharge, light load on the latch
XMrxn   xn    clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ precharge, light load on the latch

* ---------------------------------------------------------------- buffers
* Two inverters per side isolate sp and sn from the SR latch, whose gate
* load depends on the state it holds and would otherwise favour a repeat of
* the last decision.
XMbp1n  spi   sp    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum, light load on sp
XMbp1p  spi   sp    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ minimum, light load on sp
XMbp2n  spo   spi   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ drives one NAND input
XMbp2p  spo   spi   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ drives one NAND input
XMbn1n  sni   sn    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum, light load on sn
XMbn1p  sni   sn    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ minimum, light load on sn
XMbn2n  sno   sni   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ drives one NAND input
XMbn2p  sno   sni   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ drives one NAND input

* ---------------------------------------------------------------- SR latch
* Both precharged outputs high leave the latch holding through p2. q drives
* DOUT and the DAC gate select, about 0.1 pF.
XMq1n   q     spo   sq    vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMq2n   sq    qb    vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMq1p   q     spo   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
XMq2p   q     qb    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
XMqb1n  qb    sno   sqb   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMqb2n  sqb   q     vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMqb1p  qb    sno   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
XMqb2p  qb    q     vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1

.ends comparator
