# The environment signoff gives the trim bench, for runs from the tests

source [file join [file dirname [info script]] kit.tcl]

namespace eval trim_env {}

# Header and cell netlist of one corner and seed in dir, drawn core, and the SIGNOFF_
# variables
proc trim_env::setup {dir corner seed} {
    global env
    set root [pwd]
    file mkdir $dir
    set handle [open [file join $dir header.spice] w]
    puts $handle [kit::header $corner $seed]
    close $handle
    set core [file join $root build extracted switch_core_merged.spice]
    if {![file isfile $core]} {
        error "no extracted core at $core: run make layout first"
    }
    set handle [open [file join $dir cells.spice] w]
    puts $handle ".include $core"
    foreach cell {level_decoder driver_front phase_detector strongarm_comparator} {
        puts $handle ".include [file join $root cells $cell.spice]"
    }
    close $handle

    # ngspice start-up as in sign-off: the kit's models in HSPICE mode, which parses them
    # in seconds and gives the same mismatch draw for a seed
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $handle
    set env(SPICE_USERINIT_DIR) $dir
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
