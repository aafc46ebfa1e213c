# ------------------------------------------------------------------
# logic_path_cells.tcl    kit cells extracted for the logic path
# ------------------------------------------------------------------

crashbackups stop
drc off

# Every cell is read from the copy of its layout in the working folder.
# Magic would otherwise find the kit's read-only copy on its search
# path and could not write the extraction beside it.

extract do local
extract do capacitance
extract no resistance
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off

if {[catch {
    foreach cell $::env(LOGIC_CELLS) {
        load [file join [pwd] $cell] -silent
        if {[cellname list exists $cell] eq 0} {
            error "$cell was not read"
        }
        select top cell
        extract all
        ext2spice -o $cell.spice
    }
} problem]} {
    puts "Error: $problem"
} else {
    puts "LOGIC_PATH CELLS EXTRACTED"
}
quit -noprompt
