# Kit header and corners for the project's own ngspice tests

namespace eval kit {
    variable corners {
        tt      {process tt vdd 1.80 temp 27  rescap typical v14 1.40 v10 1.00 v06 0.60}
        ss_hot  {process ss vdd 1.71 temp 70  rescap high    v14 1.33 v10 0.95 v06 0.57}
        ss_cold {process ss vdd 1.71 temp -20 rescap high    v14 1.33 v10 0.95 v06 0.57}
        ff_hot  {process ff vdd 1.89 temp 70  rescap low     v14 1.47 v10 1.05 v06 0.63}
        ff_cold {process ff vdd 1.89 temp -20 rescap low     v14 1.47 v10 1.05 v06 0.63}
    }
}

# Header lines for one corner; seed 0 means no mismatch
proc kit::header {corner {seed 0}} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set c [dict get $corners $corner]
    set root $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set process [dict get $c process]
    set rescap [dict get $c rescap]
    set resname [expr {$rescap eq "typical" ? "nom" : $rescap}]
    set mismatch [expr {$seed > 0 ? 1 : 0}]

    set lines [list \
        ".param MC_MM_SWITCH=$mismatch" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_$process.spice \
                      continuous/parameters_res_$resname.spice \
                      continuous/parameters_cap_$resname.spice \
                      continuous/models_global.spice continuous/models_fet.spice \
                      continuous/models_bjt.spice continuous/models_diodes.spice \
                      continuous/models_resistors.spice continuous/models_capacitors.spice \
                      corners/$process.spice corners/$process/specialized_cells.spice \
                      rescap/res_${rescap}__cap_${rescap}.spice \
                      rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        lappend lines ".include $root/$file"
    }
    if {$seed > 0} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp [dict get $c temp]"
    foreach name {vdd v14 v10 v06} {
        lappend lines ".param $name=[dict get $c $name]"
    }
    return [join $lines \n]
}

# Kit standard cells, for input buffers in benches and tests
proc kit::stdcells {} {
    return ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
}
