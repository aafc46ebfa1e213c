# ------------------------------------------------------------------
# logic_path.tcl    OpenSTA arrival of one rising logic path
# ------------------------------------------------------------------

read_liberty $::env(LOGIC_LIBERTY)

# ------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------

if {[info exists ::env(LOGIC_ODB)]} {
    read_db $::env(LOGIC_ODB)
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(LOGIC_RULES)
    write_spef $::env(LOGIC_SPEF)
} else {
    read_verilog $::env(LOGIC_VERILOG)
    link_design $::env(LOGIC_TOP)
}
read_spef $::env(LOGIC_SPEF)
read_sdc $::env(LOGIC_SDC)

# static threshold
foreach {port value} $::env(LOGIC_CASE) {
    set_case_analysis $value [get_ports $port]
}

# The simulated event raises every input together, so a falling input
# is no part of it.
set_case_analysis rising [get_ports $::env(LOGIC_FROM)]

# ------------------------------------------------------------------
# Register of the output
# ------------------------------------------------------------------

set registers {}
set sequential [all_registers -cells]
foreach cell [get_fanin -to [get_ports $::env(LOGIC_OUTPUT)] -startpoints_only -only_cells -flat] {
    if {[lsearch -exact $sequential $cell] >= 0} {
        lappend registers $cell
    }
}
if {[llength $registers] != 1} {
    error "$::env(LOGIC_OUTPUT) is fed by [llength $registers] registers, not one"
}
set register [lindex $registers 0]
set data [get_pins -of_objects $register -filter "name == D"]
if {[llength $data] != 1} {
    error "register [get_full_name $register] has no D pin"
}

set report [open $::env(LOGIC_REPORT) w]
puts $report "logic_path register [get_full_name $register] [get_property $register ref_name]"
close $report

# ------------------------------------------------------------------
# Rising arrival at D
# ------------------------------------------------------------------

# The worst path from any input, or the one path named in LOGIC_START
# and LOGIC_THROUGH. The SDC's derates are reported first and then
# removed, so that the nominal path compares with a simulation that
# carries none.

proc path {} {
    if {![info exists ::env(LOGIC_THROUGH)]} {
        return [list -from [get_ports $::env(LOGIC_FROM)]]
    }
    set found [list -from [get_ports $::env(LOGIC_START)]]
    foreach {edge pin} $::env(LOGIC_THROUGH) {
        lappend found -${edge}_through [get_pins $pin]
    }
    return $found
}

proc section {name} {
    set report [open $::env(LOGIC_REPORT) a]
    puts $report "logic_path section $name"
    close $report
    report_checks {*}[path] -rise_to $::data -path_delay max \
        -fields {input_pin} -digits 4 >> $::env(LOGIC_REPORT)
}

section derated
unset_timing_derate
section nominal
