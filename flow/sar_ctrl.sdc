current_design sar_ctrl

set clk_period 83.33
set port_pct 0.3

# CLOCK
# The falling-edge flops are timed against the rising-edge ones over half a
# period, which needs no exception.
create_clock -name clk -period $clk_period [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# The comparator's decision, the test pins and the outputs into the macro's
# buffers and level shifters each get 30% of the period from the rising edge.
set sync_inputs [get_ports {dec_p dec_n test_en test_shift test_sdi}]
set port_delay [expr {$clk_period * $port_pct}]
set_input_delay -clock clk -max $port_delay $sync_inputs
set_input_delay -clock clk -min 0 $sync_inputs
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ASYNCHRONOUS RESETS
# rst_n comes from a tester pin and clk_lost from clk_watch, neither in step
# with clk. They reach only the two synchronisers, whose release is timed
# with the port budget for recovery and from a zero delay for removal. Every
# other flop is reset from a synchroniser's output, so its recovery and
# removal are ordinary paths within clk.
set async_resets [get_ports {rst_n clk_lost}]
set_input_delay -clock clk -max $port_delay $async_resets
set_input_delay -clock clk -min 0 $async_resets
