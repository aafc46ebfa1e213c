# ------------------------------------------------------------------
# tap.tcl    substrate or well tap strip with met1
# ------------------------------------------------------------------
# The calling script sets cell, params (w, in um, and kind ptap or
# ntap) and gds. Magic's internal unit is 5 nm here.

snap internal
load $cell -silent

set length [expr {int(round([dict get $params w] / 0.005))}]
if {[dict get $params kind] eq "ptap"} {
    set diff psd
    set contact psc
} else {
    set diff nsd
    set contact nsc
}

# tap 0.41 um high, contacts 0.12 um inside its edge
box values 0 0 $length 82
paint $diff
paint li
box values 24 24 [expr {$length - 24}] 58
paint $contact
# A side strip of a ring ends against the cross strip's contacts, so
# it takes an inset of 0.12 um at its ends to hold ct.2 at any length.
set inset 10
if {[dict exists $params inset]} {
    set inset [expr {int(round([dict get $params inset] / 0.005))}]
}
box values $inset 24 [expr {$length - $inset}] 58
paint mcon
box values 0 0 $length 82
paint m1

if {[dict get $params kind] eq "ntap"} {
    box values -36 -36 [expr {$length + 36}] 118
    paint nwell
}

gds write $gds
quit -noprompt
