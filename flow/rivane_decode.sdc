# port budgets from the tree's mean clock arrival
source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
# jitter of the shared 200 MHz clock, and skew to the drivers' clock buffer
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
# on-chip variation, 5% either way on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {rst_n phase[*]}]
set outputs [get_ports {controls[*]}]
# a register of the transceiver
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
# one driver input (about 2 fF of gate) and the route across the macro
set_load 0.010 $outputs

# PORT BUDGETS
set outside [at_mean_arrival clk]
# transceiver clock-to-output and route, at most 40% of the period
set_input_delay {*}$outside -max 2.0 $inputs
# at least one clock-to-output of its register
set_input_delay {*}$outside -min 0.1 $inputs
# The drivers sample on the falling edge, so the controls must settle within half a period.
# The budget is 2.5 ns to that edge plus the drivers' 0.3 ns setup, against the next rising edge.
set_output_delay {*}$outside -max 2.8 $outputs
# Hold is checked at the rising edge itself, which the falling-edge capture clears by half a period.
set_output_delay {*}$outside -min 0.0 $outputs
