# ----------------------------------------------------------------------------
# havris_ctrl.sdc   Clocks, ports and crossings of the test controller
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# == Clocks ==================================================================

create_clock -name clk -period 50.0 [get_ports clk]
create_clock -name tck -period 50.0 [get_ports tck]

# tcs rises once a word to update the outputs. As a clock it gets the period
# of tck, the fastest that the tester can toggle it.
create_clock -name tcs -period 50.0 [get_ports tcs]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# == Drivers and loads =======================================================
# tdo drives the 50 fF of the testbench, which also covers the core's gates
# on the other outputs.

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# == Ports ===================================================================
# The tester changes tdi and tcs on the falling edge of tck.

set at_clk [at_mean_arrival clk]
set at_tck [at_mean_arrival tck]

set_input_delay  {*}$at_tck -clock_fall -max 5.0 [get_ports {tdi tcs}]
set_input_delay  {*}$at_tck -clock_fall -min 0.0 [get_ports {tdi tcs}]
set_output_delay {*}$at_tck -max 10.0 [get_ports tdo]
set_output_delay {*}$at_tck -min 0.0  [get_ports tdo]

set core_ports [get_ports {force_en fdo fk1 fk2 freeze tp_en}]
set_output_delay {*}$at_clk -max 10.0 $core_ports
set_output_delay {*}$at_clk -min 0.0  $core_ports

# == Reset ===================================================================
# rst_n is released with no regard to clk. The serial port is idle then (tck
# low, tcs high), and every register on clk has its reset value as its next
# state, so a release near an edge loses nothing. The bound keeps the reset
# tree well inside half a clk period, and removal is not checked.

set_input_delay {*}$at_clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# == Crossings ===============================================================

# tcs rises at least half a tck period after the last shift edge, so the
# shift register is settled long before the update samples it.
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks tck] -to [get_clocks tcs]
set_false_path -hold -from [get_clocks tck] -to [get_clocks tcs]

# The updated word stays static for many clk cycles and is re-timed by two
# registers on each bit. The bound keeps the bits within one clk cycle.
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks tcs] -to [get_clocks clk]
set_false_path -hold -from [get_clocks tcs] -to [get_clocks clk]

# tcs also enables the shift on tck, and the input delay above times it
# there. The timer follows tcs as a clock into that enable as well, and that
# path only gets a bound.
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks tcs] -to [get_clocks tck]
set_false_path -hold -from [get_clocks tcs] -to [get_clocks tck]
