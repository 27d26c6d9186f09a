# ============================================================================
# dsm_ctrl.sdc  timing constraints of the control logic
# ============================================================================

# ---------------------------------------------------------------- clock
# CLK at 2.048 MS/s; 256 kS/s is slower and needs no constraint of its own.
create_clock -name clk -period 488.28125 [get_ports clk]
set_clock_uncertainty 1.0 [get_clocks clk]

# ---------------------------------------------------------------- inputs
# RST_N and SPEED are asynchronous pins that enter through synchronisers.
set_false_path -from [get_ports {rst_n speed}]

# The comparator's latch changes d within 20 ns of CLK rising and holds it
# until the next rise, so dout is sampled on the falling edge.
set_input_delay -max 20.0 -clock clk [get_ports bit_in]
set_input_delay -min 0.0  -clock clk [get_ports bit_in]

# ---------------------------------------------------------------- outputs
# The outputs drive the analog buffers of the reset and speed lines and the
# DOUT buffer, all within the block.
set_output_delay 10.0 -clock clk [get_ports {int_rst store_rst speed_sync dout}]
set_load 0.01 [get_ports {int_rst store_rst speed_sync dout}]
