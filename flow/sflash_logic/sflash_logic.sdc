# ------------------------------------------------------------------
# sflash_logic.sdc    ones count and threshold compare constraints
# ------------------------------------------------------------------

# hit input delay in ns: the bank's decision at ss_hot with the hit
# loads of the joined block, 4.130 ns in the timing bench, rounded up to
# the next 0.1 ns, above the 4.0 ns that the block's limits require at
# least. The timing bench holds every corner's decision to it, and
# times each corner with its own decision by setting ::hit_input_delay
# before it reads this file.
if {![info exists ::hit_input_delay]} {
    set ::hit_input_delay 4.2
}

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max $::hit_input_delay [get_ports {hit[*]}]
set_input_delay  {*}$outside -min 0.1              [get_ports {hit[*]}]
set_output_delay {*}$outside -max 2.0              [get_ports {count[*] out}]
set_output_delay {*}$outside -min 0.0              [get_ports {count[*] out}]

# ------------------------------------------------------------------
# Static threshold
# ------------------------------------------------------------------

# nth is written only while the bank is idle and held through every
# conversion, so it has no clocked input delay. Its paths to the
# registers are bounded by one period instead, and have no hold check.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {nth[*]}]
set_false_path -hold -from [get_ports {nth[*]}]
