startup  supply ramp from 0 V, integrator output common mode
* ============================================================================
* startup.sp  power-up of the whole modulator from 0 V
* ============================================================================

.param speed    = 1
.param dc_fs    = 0.25
.param tfast    = 488.28125n
.param tslow    = 3.90625u
.param tclk     = {speed > 0.5 ? tfast : tslow}
.param tfirst   = {speed > 0.5 ? tslow : tfast}
.param tramp    = 10u
.param treset   = {tramp + 8*tfirst}
.param ttoggle  = {tramp + 16*tfirst}
.param tstop    = {ttoggle + 51*tclk}

* The 10 us ramp is shorter than a real supply's power-up, but it still
* starts every node and every decoupling capacitor from 0 V. The clock starts
* at the end of the ramp, and RST_N is held low for 8 more cycles so that the
* reset of both integrators is exercised with a running clock. The block
* starts at the other speed, and after 16 cycles SPEED and the clock change
* together to the speed under test, so the error and the supply current are
* read after the hold that follows a SPEED change. The error is read 64
* cycles after the ramp, 48 cycles after the change.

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
.include build/ctrl/dsm_ctrl.spice
.include build/ctrl/sg13g2_stdcell.spice
.include cells/dsm_ctrl_cosim.spice

* ---------------------------------------------------------------- logic
* dsm_ctrl is the kit's transistors at 2.048 MS/s, and its gate netlist in
* Icarus at 256 kS/s, where a run costs more time. ngspice's .if keeps every
* .subckt of both branches, included or not, so the choice is made here on
* the instance.
.subckt dsm_ctrl clk rst_n speed bit_in int_rst store_rst speed_sync dout vdd vss
.if (speed < 0.5)
xgates  clk rst_n speed bit_in int_rst store_rst speed_sync dout vdd vss dsm_ctrl_cosim
.else
xcells  clk rst_n speed bit_in int_rst store_rst speed_sync dout vdd vss dsm_ctrl_cells
.endif
.ends dsm_ctrl

* ---------------------------------------------------------------- supply
vdd      vdd 0 pwl(0 0 {tramp} {vdd})

* ---------------------------------------------------------------- bridge input
* Every bench level ramps with the supply, so no pin is driven above VDD.
vinp     inp_src 0 pwl(0 0 {tramp} {vdd/2 + dc_fs*0.25})
vinn     inn_src 0 pwl(0 0 {tramp} {vdd/2 - dc_fs*0.25})
rinp     inp_src inp 1k
rinn     inn_src inn 1k

* ---------------------------------------------------------------- references
vrefp    refp_src 0 pwl(0 0 {tramp} {vdd/2 + 0.25})
vrefn    refn_src 0 pwl(0 0 {tramp} {vdd/2 - 0.25})
rrefp    refp_src vrefp 100
rrefn    refn_src vrefn 100

* ---------------------------------------------------------------- digital inputs
* The first clock stops after its 16 pulses, and the second one, in series,
* starts at the change.
vclk1    clk_first 0 pulse(0 {vdd} {tramp + tfirst/2} 1n 1n {tfirst/2 - 1n} {tfirst} 16)
vclk2    clk_src clk_first pulse(0 {vdd} {ttoggle + tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
vspeed   speed_src 0 pwl(0 0 {tramp} {(1 - speed)*vdd} {ttoggle} {(1 - speed)*vdd}
+                        {ttoggle + 1n} {speed*vdd})
vrst     rst_src 0 pwl(0 0 {treset} 0 {treset + 1n} {vdd})
rclk     clk_src clk 50
rspeed   speed_src speed 50
rrst     rst_src rst_n 50

* breakpoints 0.5 ns after every clock edge (design notes, section 1.4)
.include benches/clock_guard.spice
xclockguard1 0 clock_guard delay={tramp + tfirst/2} period={tfirst} pulses=16
xclockguard2 0 clock_guard delay={ttoggle + tclk/2} period={tclk}

* ---------------------------------------------------------------- bias current
* The sink ramps too, or it would pull IBIAS below ground at 0 V supply.
ibias    ibias 0 pwl(0 0 {tramp} 5u)
rbias    ibias 0 10meg

* ---------------------------------------------------------------- device
xdut     vdd 0 clk speed rst_n inp inn vrefp vrefn ibias dout dsm
cdout    dout 0 50f

.save v(vdd) v(clk) v(xdut.int_rst) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n) v(xdut.vcmo) v(xdut.d) v(dout) i(vdd)
* The step limit is the 2.048 MS/s one at both speeds. With tclk/100 at
* 256 kS/s a run at fast_hot aborted at a clock edge that followed 39 ns
* steps (design notes, section 1.4).
.tran {tclk/100} {tstop} 0 {min(tclk/100, 4.8828125n)} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(vdd) v(clk) v(xdut.int_rst) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n) v(xdut.vcmo) v(xdut.d) v(dout) i(vdd)
.endc

.end
