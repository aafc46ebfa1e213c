# ------------------------------------------------------------------
# xschemrc    xschem setup for the Sugra schematics
# ------------------------------------------------------------------

# kit setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# project symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
