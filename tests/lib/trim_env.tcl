# The environment signoff gives the trim bench, for runs from the tests

source [file join [file dirname [info script]] kit.tcl]

namespace eval trim_env {}

# Header and cell netlist of one corner and seed in dir, and the SIGNOFF_ variables
proc trim_env::setup {dir corner seed} {
    global env
    set root [pwd]
    file mkdir $dir
    set handle [open [file join $dir header.spice] w]
    puts $handle [kit::header $corner $seed]
    close $handle
    set handle [open [file join $dir cells.spice] w]
    foreach cell {level_decoder driver_front switch_core phase_detector strongarm_comparator} {
        puts $handle ".include [file join $root cells $cell.spice]"
    }
    close $handle
    set values [dict get $kit::corners $corner]
    set env(SIGNOFF_DIR) $dir
    set env(SIGNOFF_HEADER) [file join $dir header.spice]
    set env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set env(SIGNOFF_SEED) $seed
    set env(SIGNOFF_CORNER) $corner
    foreach name {vdd v14 v10 v06} {
        set env(SIGNOFF_[string toupper $name]) [dict get $values $name]
    }
}
