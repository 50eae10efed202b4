# Constraints of the trim SAR, for the flow and for flow/timing.tcl

current_design sar

# Clock
# The comparator decides on the rising edge of clk, and every register of the SAR moves on the
# falling edge, so each path from a port to a register or back has half a period.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Drivers and loads
# an and bp each drive one standard cell of the DAC's switch drivers, about 10 fF with its
# wire. code, done and limit run across the macro to the tester, and we allow 20 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [get_ports {an[*] bp[*]}]
set_load 0.020 [get_ports {code[*] done limit}]

# Comparator
# comp is valid within 50 ns of the rising edge (the comparator itself decides in about
# 6 ns), and it never changes before that edge.
set_input_delay -clock clk -max 50 [get_ports comp]
set_input_delay -clock clk -min 0 [get_ports comp]

# Tester inputs
# code_in, code_load, trim_en and rst_n are quasi-static. We let the tester change them up to
# 100 ns after a rising edge, 400 ns ahead of the falling edge that samples them. rst_n and
# trim_en reach the asynchronous clears too, where the same numbers bound recovery and removal.
set tester_inputs [get_ports {code_in[*] code_load trim_en rst_n}]
set_input_delay -clock clk -max 100 $tester_inputs
set_input_delay -clock clk -min 0 $tester_inputs

# DAC switches
# an and bp leave on a falling edge, and the DAC and the amplifier must settle before the
# comparator decides on the next rising edge. We give the logic 50 ns of that half period
# and leave 450 ns for settling. A change right after the falling edge is harmless, hence
# the minimum of 0.
set_output_delay -clock clk -max 450 [get_ports {an[*] bp[*]}]
set_output_delay -clock clk -min 0 [get_ports {an[*] bp[*]}]

# Tester outputs
# The tester strobes code, done and limit on the rising edge and needs 100 ns of setup there,
# and needs no hold time after it.
set_output_delay -clock clk -max 100 [get_ports {code[*] done limit}]
set_output_delay -clock clk -min 0 [get_ports {code[*] done limit}]

# Derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# The checks keep the library's values. Left unset, they would be scaled too once the flow
# writes this SDC out, because write_sdc folds equal cell and net derates into one global derate.
set_timing_derate -early 1.0 -cell_check
set_timing_derate -late 1.0 -cell_check
