modulator  whole circuit, ones-density and supply current
* ============================================================================
* modulator.sp  whole modulator at one DC input
* ============================================================================

.param speed    = 1
.param dc_fs    = 0.25
.param cm_shift = 0
.param tclk     = {speed > 0.5 ? 488.28125n : 3.90625u}
.param treset   = {4*tclk}
.param tstop    = {treset + 209*tclk}

* The bitstream is counted from 8 cycles after the integrator reset falls,
* for 200 cycles.

.include cells/dsm.spice
.include cells/int1.spice
.include cells/int2.spice
.include cells/int1_core.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/comparator.spice
.include cells/clkgen.spice
.include cells/dacgate.spice
.include cells/bias.spice

* ---------------------------------------------------------------- logic stand-in
* With dsm_ctrl's flip-flops as transistors one run takes 2.2 times as long,
* past the bench's 30 minutes, so this bench gives dsm a stand-in for it.
* RST_N drives the integrator reset and SPEED the speed lines through
* inverters, and DOUT follows the latch without the register, as the pins
* did before the logic existed. The start-up bench runs the real netlist.
.subckt dsm_ctrl clk rst_n speed bit_in int_rst speed_sync dout vdd vss
xrn    int_rst rst_n  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrp    int_rst rst_n  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xsn1   speedb  speed  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsp1   speedb  speed  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xsn2   speed_sync speedb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsp2   speed_sync speedb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xdn1   bitb    bit_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdp1   bitb    bit_in vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xdn2   dout    bitb   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdp2   dout    bitb   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
.ends dsm_ctrl

* ---------------------------------------------------------------- supply
vdd      vdd 0 {vdd}

* ---------------------------------------------------------------- bridge input
* cm_shift moves the input common mode for the crossing run at VDD/2 - 0.05 V.
vinp     inp_src 0 {vdd/2 + cm_shift + dc_fs*0.25}
vinn     inn_src 0 {vdd/2 + cm_shift - dc_fs*0.25}
rinp     inp_src inp 1k
rinn     inn_src inn 1k

* ---------------------------------------------------------------- references
vrefp    refp_src 0 {vdd/2 + 0.25}
vrefn    refn_src 0 {vdd/2 - 0.25}
rrefp    refp_src vrefp 100
rrefn    refn_src vrefn 100

* ---------------------------------------------------------------- digital inputs
vclk     clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
vspeed   speed_src 0 {speed*vdd}
vrst     rst_src 0 pwl(0 0 {treset} 0 {treset + 1n} {vdd})
rclk     clk_src clk 50
rspeed   speed_src speed 50
rrst     rst_src rst_n 50

* ---------------------------------------------------------------- bias current
ibias    ibias 0 5u
rbias    ibias 0 10meg

* ---------------------------------------------------------------- device
xdut     vdd 0 clk speed rst_n inp inn vrefp vrefn ibias dout dsm
cdout    dout 0 50f

* cmc is held only by the CMFB capacitors and has no operating point of its
* own. It starts discharged, as after power-up, and the reset brings it and
* the class-AB stores to their levels before the counted window.
.ic v(xdut.xint1.cmc)=0 v(xdut.xint2.cmc)=0

.save v(clk) v(xdut.int_rst) v(dout) i(vdd) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
.tran {tclk/100} {tstop} 0 {tclk/100}

.control
set wr_singlescale
set wr_vecnames
run
wrdata modulator.dat v(clk) v(xdut.int_rst) v(dout) i(vdd) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
.endc

.end
