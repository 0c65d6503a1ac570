# neeradix logic constraints

current_design neeradix_logic

# Clock
set clock_period 166.667
create_clock -name clk -period $clock_period [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive
# The budget counts from the clk pin, so clk gets only the bench's 1 ns edge
# and no driving cell, whose delay would be counted against it.
set_input_transition 1.0 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]

# Output loads
# A control sees the pass gates of its gap latch and, through them, the held
# node's NAND input: 6 um NMOS and 6 um PMOS at 0.15 um in a strong slice,
# about 15 fF of gate and 7 fF of overlap and junction. 30 fF is added for
# about 300 um of wire to the clock generator.
set latch_load 0.022
set wire_load 0.030
set control_ports [get_ports {control[*]}]
set_load [expr {$latch_load + $wire_load}] $control_ports

# pd_request and cmfb_request each drive one inverter, 2 um PMOS and 1 um NMOS.
set_load [expr {0.008 + $wire_load}] [get_ports {pd_analog cmfb_reset}]
set_load 0.020 [get_ports {code[*] valid calibrated}]

# Switch controls
# Each control must reach its gap latch within 3.9 ns of the rising edge at the
# clk pin, clock tree and output cell included. The external capture edge is
# ideal, so the budget counts from the clk pin.
set control_budget 3.9
set_output_delay -clock clk -max [expr {$clock_period - $control_budget}] $control_ports
set_output_delay -clock clk -min 0 $control_ports

# Comparator decision
# The comparator is strobed after the falling edge of clk. 40 ns leave room for
# the strobe delay and slow decisions on inputs near the threshold.
set_input_delay -clock clk -clock_fall -max 40 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]

# Calibration count
# cal_avg is a static pin setting, timed as an ordinary input.
set_input_delay -clock clk -max 20 [get_ports {cal_avg[*]}]
set_input_delay -clock clk -min 0 [get_ports {cal_avg[*]}]

# Asynchronous inputs
# pd and rst_n have no clock. pd's release passes a two-flop synchroniser,
# and rst_n is an asynchronous reset. Both keep a 10 ns bound to every
# endpoint and get no hold check.
set async_ports [get_ports {pd rst_n}]
set_input_delay -clock clk 0 $async_ports
set_max_delay 10 -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports

# Power-down outputs
# pd_analog and cmfb_reset pass no gap latch, and the clock generator's own
# sequence guard takes a release at any phase. Their output delay stays at 0,
# because OpenSTA subtracts it from pd's 10 ns bound.
set_output_delay -clock clk 0 [get_ports {pd_analog cmfb_reset}]

# Result outputs
set result_ports [get_ports {code[*] valid calibrated}]
set_output_delay -clock clk -max [expr {$clock_period / 2}] $result_ports
set_output_delay -clock clk -min 0 $result_ports
