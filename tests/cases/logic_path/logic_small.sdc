# ------------------------------------------------------------------
# logic_small.sdc    constraints of the small logic_path case
# ------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

set_input_delay  4.0 -clock clk [get_ports {hit[*] nth[*]}]
set_output_delay 2.0 -clock clk [get_ports {count out}]
