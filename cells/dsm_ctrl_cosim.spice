* ============================================================================
* dsm_ctrl_cosim.spice  dsm_ctrl gate netlist in Icarus through d_cosim
* ============================================================================

.subckt dsm_ctrl_cosim clk rst_n speed bit_in int_rst store_rst speed_sync dout vdd vss

* ---------------------------------------------------------------- bridges and logic
aadc    [clk rst_n speed bit_in] [clk_d rst_n_d speed_d bit_d] m_sense
alogic  [clk_d rst_n_d speed_d bit_d] [int_rst_b_d store_rst_b_d speed_sync_d dout_d] m_gates
adac    [int_rst_b_d store_rst_b_d speed_sync_d dout_d] [int_rst_b store_rst_b speed_sync dout]
+       m_drive

* d_cosim holds every output at 0 until the logic runs, and the operating
* point is solved before that. With int_rst at 0 there the modulator had no
* operating point, so the image gives both resets inverted and erst and
* estore turn them back from VDD, which holds the integrators and the
* class-AB stores in reset as RST_N low does.
erst    int_rst   vss vdd int_rst_b   1
estore  store_rst vss vdd store_rst_b 1

* Every XSPICE part defaults to a 1 ns delay, which would put 3 ns between a
* CLK edge and an output. The kit's typical library gives dfrbpq_1 0.16 to
* 0.22 ns from CLK to Q into a light load, so the logic takes 0.2 ns, the
* input bridge 10 ps and the output edges 0.1 ns.
.model m_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model m_gates d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl/dsm_ctrl.vvp"]
+                      delay=200p)
.model m_drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ---------------------------------------------------------------- comparator load
* The bridge draws no current, so d keeps the load of the register's D pin,
* 1.42 fF for dfrbpq_1 in the kit's typical library.
cdpin   bit_in vss 1.42f

.ends dsm_ctrl_cosim
