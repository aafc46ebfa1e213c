# ------------------------------------------------------------------
# pins.tcl    strip pins under the bank's hit pins
# ------------------------------------------------------------------

set dbu        [[ord::get_db_block] getDbUnitsPerMicron]
set die_height [expr {[[[ord::get_db_block] getDieArea] yMax] / double($dbu)}]

# nearest met2 track, 0.23 um plus a multiple of 0.46 um
proc track_x {x} {
    set track [expr {round(($x - 0.23) / 0.46)}]
    return [format %.2f [expr {0.23 + $track * 0.46}]]
}

# ------------------------------------------------------------------
# Hits on the bottom edge
# ------------------------------------------------------------------

# hit[k] of the bank lies at 15.35 + 10.1 k um from the strip's left
# edge. The pin takes the nearest met2 track, up to 0.22 um off.
for {set k 0} {$k < 31} {incr k} {
    place_pin -pin_name "hit\[$k\]" -layer met2 -force_to_die_boundary \
        -location [list [track_x [expr {15.35 + 10.1 * $k}]] 0]
}

# ------------------------------------------------------------------
# Clock on the left edge
# ------------------------------------------------------------------

place_pin -pin_name clk -layer met3 -force_to_die_boundary -location {0 4.42}

# ------------------------------------------------------------------
# Threshold and results on the top edge
# ------------------------------------------------------------------

for {set bit 0} {$bit < 5} {incr bit} {
    place_pin -pin_name "nth\[$bit\]" -layer met2 -force_to_die_boundary \
        -location [list [track_x [expr {150.0 + 2.76 * $bit}]] $die_height]
    place_pin -pin_name "count\[$bit\]" -layer met2 -force_to_die_boundary \
        -location [list [track_x [expr {176.0 + 2.76 * $bit}]] $die_height]
}
place_pin -pin_name out -layer met2 -force_to_die_boundary \
    -location [list [track_x 189.8] $die_height]
