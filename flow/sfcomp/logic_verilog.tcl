# ------------------------------------------------------------------
# logic_verilog.tcl    routed logic netlist with its supply pins
# ------------------------------------------------------------------

read_db $::env(LOGIC_ODB)
write_verilog -include_pwr_gnd $::env(LOGIC_VERILOG)
