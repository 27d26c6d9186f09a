int1_offset  first integrator input-referred offset
* ============================================================================
* int1_offset.sp  first integrator offset from its output ramp
* ============================================================================

.param speed   = 1
.param dc_fs   = 0.25
.param tclk    = {speed > 0.5 ? 488.28125n : 3.90625u}
.param tramp   = 1u
.param tstart  = {tramp}
.param trel    = {tstart + 10*tclk + 50n}
.param tstore  = {trel + tclk}
.param tfirst  = {tstart + 12*tclk - 5n}
.param tlast   = {tstart + 20*tclk - 5n}
.param tstop   = {tstart + 20*tclk}
.param twindow = {trel + 8*tclk}

.include cells/int1.spice
.include cells/int1_core.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/clkgen.spice
.include cells/bias.spice

* ---------------------------------------------------------------- supply
* Every node starts at 0 V and the supply ramps up in 1 us, so the bench
* needs no operating point. Every bench level ramps with it.
vdd      vdd 0 pwl(0 0 {tramp} {vdd})

* ---------------------------------------------------------------- inputs and references
* All four at VDD/2, so every output movement is the integrator's own.
vinp     inp_src 0 pwl(0 0 {tramp} {vdd/2})
vinn     inn_src 0 pwl(0 0 {tramp} {vdd/2})
rinp     inp_src inp 1k
rinn     inn_src inn 1k
vrefp    refp_src 0 pwl(0 0 {tramp} {vdd/2})
vrefn    refn_src 0 pwl(0 0 {tramp} {vdd/2})
rrefp    refp_src vrefp 100
rrefn    refn_src vrefn 100

* ---------------------------------------------------------------- digital inputs
* The reset lasts ten cycles, so that the CMFB brings cmc up from 0 V and
* CBAT is restored at the settled output common mode. It is released 50 ns
* into the eleventh p1, and the class-AB store restore one cycle later.
vclk     clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
vspeed   speed_src 0 pwl(0 0 {tramp} {speed*vdd})
vrst     rst_src 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel + 1n} 0)
vrstb    rstb_src 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
vstoreb  storeb_src 0 pwl(0 0 {tstore} 0 {tstore + 1n} {vdd})
rclk     clk_src clk 50
rspeed   speed_src speed 50
rrst     rst_src rst 50
rrstb    rstb_src rstb 50
rstoreb  storeb_src store_rstb 50

* breakpoints 0.5 ns after every clock edge (design notes, section 1.4)
.include benches/clock_guard.spice
xclockguard 0 clock_guard delay={tstart} period={tclk}

* ---------------------------------------------------------------- bias current
ibias    ibias 0 pwl(0 0 {tramp} 5u)
rbias    ibias 0 10meg

* ---------------------------------------------------------------- circuit
xclk     clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xbias    ibias speed ibf1 ibs1 ibf2 ibs2 vcmi vcmo vbc vdd 0 bias

* the second op-amp's bias diodes
xpf2     ibf2  ibf2  vdd   vdd  sg13_lv_pmos w=4u l=1u ng=1
xps2     ibs2  ibs2  vdd   vdd  sg13_lv_pmos w=2u l=0.5u ng=1

* The DAC is held at d = 1, so dp follows p2d and dn stays off.
xint1    inp inn vrefp vrefn p2d p2db 0 vdd int1p int1n p1 p1b p1d p1db p2 p2b p2d p2db
+        rst rstb store_rstb vcmi vcmo vbc ibf1 ibs1 speed vdd 0 int1

* next stage: the sampling capacitance of the second integrator, one unit
* a side. Its switches and the DAC gate are left out to keep each mismatch
* sample well inside 30 s.
xc2p     vcmi  int1p cap_cmim w=12.9u l=12.9u
xc2n     vcmi  int1n cap_cmim w=12.9u l=12.9u

* estimated wire loads: phase lines and the int1 to int2 route
xwp1     p1    0 cparasitic c=40f
xwp2     p2    0 cparasitic c=40f
xwp1d    p1d   0 cparasitic c=30f
xwp2d    p2d   0 cparasitic c=50f
xwi1p    int1p 0 cparasitic c=15f
xwi1n    int1n 0 cparasitic c=15f

.csparam tfirst  = {tfirst}
.csparam tlast   = {tlast}
.csparam twindow = {twindow}

* The step limit follows the clock, so that a sample at 256 kS/s costs what
* one at 2.048 MS/s costs (a fixed 4 ns limit made it eight times the points).
.tran {tclk/120} {tstop} 0 {tclk/120} uic

.control
* The class-AB store nodes are the extracted core's own nets. A core
* without them (the schematic names them xint1.xcore.xota.zp) must void the
* run, so their measures have no fallback.
save v(int1p) v(int1n) v(ibs1) v(xint1.xcore.xota_zp) v(xint1.xcore.xota_zn)
run

* Both samples are taken at the end of p2, the first after two integrations,
* once the class-AB store restore has ended too. A first sample taken while
* Z was still held moved vos_mv by 0.09 mV with no mismatch. Each p2
* between them moves the differential output by Cs1/Ci1 = 1/2 of the
* input-referred offset.
meas tran vfirstp find v(int1p) at=$&tfirst
meas tran vfirstn find v(int1n) at=$&tfirst
meas tran vlastp find v(int1p) at=$&tlast
meas tran vlastn find v(int1n) at=$&tlast
let vos_mv = 1000*((vlastp - vlastn) - (vfirstp - vfirstn))/(8*0.5)
print vos_mv

* Z against the ibs diode 8 cycles after the release, where the counted
* window of the modulator starts, the larger side as (a + b + |a - b|)/2
meas tran zbias find v(ibs1) at=$&twindow
meas tran zp find v(xint1.xcore.xota_zp) at=$&twindow
meas tran zn find v(xint1.xcore.xota_zn) at=$&twindow
let zerrp = abs(zp - zbias)
let zerrn = abs(zn - zbias)
let z_err_mv = 1000*(zerrp + zerrn + abs(zerrp - zerrn))/2
print z_err_mv
.endc

.end
