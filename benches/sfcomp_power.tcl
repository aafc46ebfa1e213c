# ------------------------------------------------------------------
# sfcomp_power.tcl    logic power from the co-simulation's activity
# ------------------------------------------------------------------
# sugra.sflash.sfcomp_bench runs this in openroad from the project's
# root, with TIMING_LIBERTY, TIMING_RULES, TIMING_VCD and TIMING_SCOPE
# set.

read_liberty $::env(TIMING_LIBERTY)
read_db build/sflash_logic/final.odb
set ::clock_tree_built 1
read_sdc flow/sflash_logic/sflash_logic.sdc
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)

# activity of every net from the co-simulation of the first copy
read_vcd -scope $::env(TIMING_SCOPE) $::env(TIMING_VCD)
report_power -digits 4
