# ------------------------------------------------------------------
# sfcomp_power.tcl    logic power with every hit toggling
# ------------------------------------------------------------------
# sugra.sflash.sfcomp_bench runs this in openroad from the project's
# root, with TIMING_LIBERTY and TIMING_RULES set.

read_liberty $::env(TIMING_LIBERTY)
read_db build/sflash_logic/final.odb
set ::clock_tree_built 1
read_sdc flow/sflash_logic/sflash_logic.sdc
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)

# OpenSTA spreads these activities through the cells as if the hits
# toggled independently of one another
set_power_activity -input_ports [get_ports hit*] -activity 1.0
set_power_activity -input_ports [get_ports nth*] -activity 0.0
report_power -digits 4
