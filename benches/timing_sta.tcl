# ------------------------------------------------------------------
# timing_sta.tcl    routed hit loads and setup slack of sflash_logic
# ------------------------------------------------------------------
# sugra.sflash.timing_bench runs this in openroad from the project's
# root, with TIMING_LIBERTY, TIMING_RULES and TIMING_SPEF set. With
# TIMING_INPUT_NS set as well, it times the logic with that input
# delay on hit.

read_liberty $::env(TIMING_LIBERTY)
read_db build/sflash_logic/final.odb

# ------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# ------------------------------------------------------------------
# Routed load of each hit pin
# ------------------------------------------------------------------

set scene [sta::cmd_scene]
foreach port [get_ports hit*] {
    set name [get_full_name $port]
    set net [get_nets $name]
    set pin_cap [$net pin_capacitance $scene max]
    set wire_cap [$net wire_capacitance $scene max]
    puts [format "hit_load %s pin_ff %.4f wire_ff %.4f" $name \
        [expr {$pin_cap*1e15}] [expr {$wire_cap*1e15}]]
}

# ------------------------------------------------------------------
# Setup with the bank's decision time on hit
# ------------------------------------------------------------------
# The SDC takes the hit delay from hit_input_delay and counts it from
# the mean clock arrival of the built tree, so both are set before it
# is read.

if {[info exists ::env(TIMING_INPUT_NS)]} {
    set ::hit_input_delay $::env(TIMING_INPUT_NS)
}
set ::clock_tree_built 1
read_sdc flow/sflash_logic/sflash_logic.sdc
set_propagated_clock [all_clocks]
if {![info exists ::env(TIMING_INPUT_NS)]} {
    exit
}

report_worst_slack -max -digits 4

# the out register, whose clock pin is the first on the worst path to
# the out port counted back from the port
set path [[lindex [find_timing_paths -to [get_ports out] -path_delay max] 0] path]
foreach pin [$path pins] {
    if {[get_property $pin is_register_clock]} {
        set out_register [get_cells -of_objects $pin]
        break
    }
}
set out_data {}
foreach pin [get_pins -of_objects $out_register -filter "direction == input"] {
    if {![get_property $pin is_register_clock]} {
        lappend out_data $pin
    }
}
report_checks -path_delay max -digits 4 -from [get_ports hit*] -to $out_data
