# odemux_controller: constraints written from the spec's `digital` and `multiplex` (times in ns, loads in pF)
current_design odemux_controller
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.1 [get_ports {clk rst_n}]
set_input_delay 200 -clock clk [get_ports rst_n]
set_output_delay 950 -clock clk [get_ports {sel[*]}]
set_load 0.01 [get_ports {sel[*]}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
