modulator  whole circuit, ones-density and supply current
* ============================================================================
* modulator.sp  whole modulator at one DC input
* ============================================================================

.param speed    = 1
.param dc_fs    = 0.25
.param cm_shift = 0
.param tclk     = {speed > 0.5 ? 488.28125n : 3.90625u}
.param treset   = {8*tclk}
.param tstop    = {treset + 214.5*tclk}

* RST_N is held low for 8 cycles. dsm_ctrl releases the integrators on the
* 5th rising CLK edge after RST_N rises, and the bitstream is counted from 8
* cycles after that, for 200 cycles. The count ends on the 214th rising edge
* after RST_N rises, and the run goes on for one more cycle.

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
.include cells/dsm_ctrl_cosim.spice

* ---------------------------------------------------------------- logic
* dsm_ctrl runs as its gate netlist in Icarus, which costs less time than
* its flip-flops as the kit's transistors. The start-up bench runs those.
.subckt dsm_ctrl clk rst_n speed bit_in int_rst store_rst speed_sync dout vdd vss
xgates  clk rst_n speed bit_in int_rst store_rst speed_sync dout vdd vss dsm_ctrl_cosim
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

* breakpoints 0.5 ns after every clock edge (design notes, section 1.4)
.include benches/clock_guard.spice
xclockguard 0 clock_guard delay={tclk/2} period={tclk}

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

.save v(clk) v(rst_n) v(xdut.int_rst) v(dout) i(vdd) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
.tran {tclk/100} {tstop} 0 {tclk/100}

.control
set wr_singlescale
set wr_vecnames
run
wrdata modulator.dat v(clk) v(rst_n) v(xdut.int_rst) v(dout) i(vdd) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
.endc

.end
