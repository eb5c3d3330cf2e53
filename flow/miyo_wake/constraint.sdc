# Wake sequencer constraints

source /opt/signoff/sdc.tcl

# Clock
set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.1 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Port drive, load (10 fF) and fanout
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Derate cells and nets by 5 percent
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Budget ports against the mean clock arrival
set outside [at_mean_arrival CLK]
set inputs [get_ports {RST_N SLEEP}]
set outputs [get_ports {HW_N HM_N CLAMP EN READY}]

# RST_N is released by the integrator's logic on CLK, so its recovery and
# removal checks at the reset synchroniser are timed like any input.
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $inputs
set_input_delay {*}$outside -min [expr {0.01 * $clk_period}] $inputs

# EN is launched on the falling edge and taken by the macro on the rising one,
# so its budget is half a period less this delay.
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
