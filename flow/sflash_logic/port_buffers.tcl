# ------------------------------------------------------------------
# port_buffers.tcl    port buffers held at buf_2, hits under pins
# ------------------------------------------------------------------

# Timing repair upsized some hit buffers up to buf_12 (9.2 fF of gate
# against 2.3 fF), which loads the units unevenly and slows their
# decision, so every port keeps the buf_2 that buffer_ports put in.
# The later global_connect passes over untouchable cells, so their
# supply pins are tied first.
global_connect
set_dont_touch [get_cells {input* output*}]

# ------------------------------------------------------------------
# Hit buffers under their pins
# ------------------------------------------------------------------

# Global placement pulls each hit buffer towards its fanout, and on the
# strip the buffer of hit[30] ended 100 to 250 um from its pin, loading
# that unit with up to 53 fF. Each hit buffer is set in the row nearest
# its pin, on the free site closest to centred under it, and held FIRM
# so that legalization moves the other cells instead.
set block [ord::get_db_block]
set rows  [$block getRows]

proc overlaps {box x_min x_max y_min y_max} {
    expr {[$box xMin] < $x_max && [$box xMax] > $x_min &&
          [$box yMin] < $y_max && [$box yMax] > $y_min}
}

proc free_x {block row_box width target site_width} {
    set y_min [$row_box yMin]
    set y_max [$row_box yMax]
    set taken {}
    foreach inst [$block getInsts] {
        if {[$inst getPlacementStatus] in {FIRM LOCKED FIXED COVER}} {
            set box [$inst getBBox]
            if {[overlaps $box [$row_box xMin] [$row_box xMax] $y_min $y_max]} {
                lappend taken $box
            }
        }
    }
    set start [expr {round(($target - [$row_box xMin]) / double($site_width))}]
    set last  [expr {([$row_box xMax] - [$row_box xMin] - $width) / $site_width}]
    for {set step 0} {$step <= $last} {incr step} {
        foreach sites [list [expr {$start + $step}] [expr {$start - $step}]] {
            if {$sites < 0 || $sites > $last} {
                continue
            }
            set x [expr {[$row_box xMin] + $sites * $site_width}]
            set clear 1
            foreach box $taken {
                if {[overlaps $box $x [expr {$x + $width}] $y_min $y_max]} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $x
            }
        }
    }
    error "no free site for a hit buffer in [$row_box xMin] to [$row_box xMax]"
}

foreach port [$block getBTerms] {
    if {![string match {hit\[*\]} [$port getName]]} {
        continue
    }
    set pin_box [$port getBBox]
    set pin_x   [expr {([$pin_box xMin] + [$pin_box xMax]) / 2}]
    set pin_y   [expr {([$pin_box yMin] + [$pin_box yMax]) / 2}]

    set nearest  ""
    set distance ""
    foreach row $rows {
        set row_box [$row getBBox]
        set row_distance [expr {min(abs([$row_box yMin] - $pin_y), abs([$row_box yMax] - $pin_y))}]
        if {$nearest eq "" || $row_distance < $distance} {
            set nearest  $row
            set distance $row_distance
        }
    }
    set row_box    [$nearest getBBox]
    set site_width [[$nearest getSite] getWidth]

    foreach iterm [[$port getNet] getITerms] {
        set buffer [$iterm getInst]
        set width  [[$buffer getMaster] getWidth]
        set x      [free_x $block $row_box $width [expr {$pin_x - $width / 2.0}] $site_width]
        $buffer setOrient [$nearest getOrient]
        $buffer setLocation $x [$row_box yMin]
        $buffer setPlacementStatus FIRM
    }
}
