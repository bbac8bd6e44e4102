# Avequad control logic constraints

current_design avequad_ctrl

# Reference clock
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]

# Divided ring clock at its fastest
# During the band search the ring may run in its fastest band at any N. Its top is 1315 MHz at ff,
# so fb reaches 263 MHz at N = 5, although lock only ever sees 100 MHz.
create_clock -name fb -period 3.8 [get_ports fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate every delay by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Group the ports
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set async_inputs [get_ports {rst_n late}]
set macro_outputs [get_ports {band[*] ld[*] bias_en ring_en cp_en preset preset_top preset_bottom \
                              quad_en lock lol cal_fail}]
set read_outputs [get_ports {reg_rdata[*]}]
set status_outputs [get_ports {lock lol reg_rdata[*]}]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the register port against clk_ref
set_input_delay -clock clk_ref -max 4.0 $register_inputs
set_input_delay -clock clk_ref -min 0.5 $register_inputs
set_output_delay -clock clk_ref -max 3.0 $read_outputs
set_output_delay -clock clk_ref -min 0.0 $read_outputs

# Bound the short wires into the analog macro
set_output_delay -clock clk_ref -max 1.0 $macro_outputs
set_output_delay -clock clk_ref -min 0.0 $macro_outputs

# Bound the asynchronous inputs
# rst_n asserts every register at once and its release is synchronised in each domain, and late
# enters a two-flop synchroniser. Both keep a bound on their wires and no hold check.
set_input_delay -clock clk_ref 0.0 $async_inputs
set_max_delay -ignore_clock_latency 5.0 -from [get_ports rst_n]
set_max_delay -ignore_clock_latency 3.8 -from [get_ports late]
set_false_path -hold -from $async_inputs

# Bound the crossings by the fb period
# The 4-bit Gray count and the watchdog flag cross from fb to clk_ref, and the reference's 2-bit
# Gray count crosses back, each into a two-flop synchroniser. Bounding the datapath by the faster
# period keeps the bits of a Gray word within one change of each other at the first stage.
set_max_delay -ignore_clock_latency 3.8 -from [get_clocks fb] -to [get_clocks clk_ref]
set_max_delay -ignore_clock_latency 3.8 -from [get_clocks clk_ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]

# Bound the watchdog flag to the status pins by one reference period
# The flag pulls lock low and lol high through one gate each with no reference edge, so these
# pins change asynchronously to clk_ref. This bound overrides the one above for those ports.
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks fb] -to $status_outputs
