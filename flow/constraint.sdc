source /opt/signoff/sdc.tcl

set period 833.333
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [all_inputs]
set_load 0.005 [all_outputs]

# PORT BUDGETS
set outside [at_mean_arrival clk]

# The comparator decides about 2 ns after the falling edge at tt and holds its output through the rising one.
set_input_delay {*}$outside -clock_fall -max 100 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0.5 [get_ports cmp]

# reset release from a register of the chip on the same clock
set_input_delay {*}$outside -max [expr {0.3 * $period}] [get_ports rst_n]
set_input_delay {*}$outside -min 0.5 [get_ports rst_n]

# The plate drivers must have their new levels 20 ns after the rising edge, so that the DAC settles before the
# comparator decides at the falling edge.
set_output_delay {*}$outside -max [expr {$period - 20}] [get_ports {rst smp bm[*] bl[*]}]
set_output_delay {*}$outside -min 0 [get_ports {rst smp bm[*] bl[*]}]

set_output_delay {*}$outside -max [expr {0.5 * $period}] [get_ports {code[*] valid}]
set_output_delay {*}$outside -min 0 [get_ports {code[*] valid}]
