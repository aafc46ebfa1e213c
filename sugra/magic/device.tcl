# ------------------------------------------------------------------
# device.tcl    one device cell from the kit's Magic generator
# ------------------------------------------------------------------
# The calling script sets cell, generator, params and gds.

load $cell -silent
box 0 0 0 0

set p [sky130::${generator}_defaults]
foreach {key value} $params {
    dict set p $key $value
}
sky130::${generator}_draw $p

gds write $gds
quit -noprompt
