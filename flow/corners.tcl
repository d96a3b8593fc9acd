# Figures of the routed design after its final extraction, one corner at a time

set reports $::env(REPORTS_DIR)
set handle [open [file join $reports 6_corners.rpt] w]
foreach corner $::env(CORNERS) {
    puts $handle [format "%s setup_slack_ns %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts $handle [format "%s hold_slack_ns %.4f" $corner [sta::worst_slack -corner $corner -min]]
    foreach delay {max min} {
        report_checks -path_delay $delay -corner $corner -format full_clock_expanded \
            -fields {slew cap fanout} >> [file join $reports 6_corners_paths.rpt]
    }
}

# Logic cells and their area, fill and taps left out
set cells 0
set area 0.0
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE"} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
puts $handle "cells $cells"
puts $handle [format "cell_area_um2 %.1f" $area]
puts $handle [format "die_area_um2 %.1f" [expr {[$die dx] * [$die dy] / $micron / $micron}]]
close $handle
