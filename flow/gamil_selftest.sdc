# CLOCKS
create_clock -name ref_clk -period 2.5 [get_ports ref_clk]
create_clock -name osc_clk -period 2.78 [get_ports osc_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
# The flow repairs with the same 5% derate, early and late, that the routed timing applies.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DIVIDED CLOCKS
# Each divider drives its registers through a buffer that the flow adds after floorplanning, and the
# generated clock sits on that buffer's output. Before the buffers exist the divided registers are
# left unclocked.
if { [llength [get_cells -quiet ref_div_buffer]] && [llength [get_cells -quiet osc_div_buffer]] } {
  create_generated_clock -name ref_div -source [get_ports ref_clk] -divide_by 4 [get_pins ref_div_buffer/X]
  create_generated_clock -name osc_div -source [get_ports osc_clk] -divide_by 2 [get_pins osc_div_buffer/X]
  set_clock_uncertainty -setup 0.1 [get_clocks {ref_div osc_div}]
  set_clock_uncertainty -hold 0.05 [get_clocks {ref_div osc_div}]

  # The reference and oscillator sides cross only through synchronisers (gate, osc_tag, osc_div
  # sampled by osc_sample, the watchdog's expiry and its answer) and through osc_count, which is read
  # while it is static.
  set_clock_groups -asynchronous -group {ref_clk ref_div} -group {osc_clk osc_div}

  # osc_after_gate is loaded on the ref_clk edge that takes ref_prescale from 0 to 1, one cycle
  # before ref_div rises, and next changes three ref_clk cycles after that rise. Its hold check is
  # therefore taken against the launch three ref_clk cycles later.
  set_multicycle_path 3 -hold -start -from [get_cells {osc_after_gate*}] -to [get_clocks ref_div]
} else {
  set_clock_groups -asynchronous -group {ref_clk} -group {osc_clk}
}

# RESET SYNCHRONISERS
# The divided domains' reset synchronisers are cleared by the reset of the undivided domain and
# release it again on their own clock, so their recovery and removal checks are not timed. The
# other registers past the port synchronisers are reset from their own clock's synchroniser, and
# those resets are timed.
set_false_path -to [get_pins {ref_reset_div_sync*/RESET_B osc_reset_div_sync*/RESET_B}]

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# rst_n, en and bias_good clear the reset synchronisers asynchronously, and test passes through a
# three-stage synchroniser, so none of them has a timed path.
set_false_path -from [get_ports {rst_n en bias_good test}]

# OUTPUTS
# count, done and lock are read from outside well after they settle. They are timed against ref_div
# with a fifth of its period kept for the outside. The watchdog term of lock comes from the
# oscillator side and falls under the clock groups.
set_load 0.02 [all_outputs]
if { [llength [get_clocks -quiet ref_div]] } {
  set_output_delay 2.0 -clock ref_div [all_outputs]
}
