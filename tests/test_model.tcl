# Model bench measurements and fits, and the model itself, on known answers
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches model.tcl]

set work [check::workdir model]

proc parameters {file} {
    set result [dict create]
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        set line [string trim [regsub {#.*} $line {}]]
        if {$line ne ""} {
            dict set result {*}$line
        }
    }
    close $handle
    return $result
}

proc write_parameters {file params} {
    set handle [open $file w]
    dict for {name value} $params {
        puts $handle "$name $value"
    }
    close $handle
}

# 10-90% items of one cell, {from to value} each
proc items {cell list} {
    lmap entry $list {
        lassign $entry from to value
        dict create cell $cell from $from to $to edge 0 value $value
    }
}

# Worst relative difference, both cells, each order

check::case model_agreement_worst {
    set cells [dict create a [items a {{0 3 0.100} {3 0 0.250}}] b [items b {{0 3 0.110} {3 0 0.240}}]]
    set model [dict create a [items a {{0 3 0.105} {3 0 0.200}}] b [items b {{0 3 0.121} {3 0 0.252}}]]
    lassign [model::compare $cells $model] worst rows
    check::near "worst of both cells" $worst 20.0 1e-9
    check::true {[llength $rows] == 4} "[llength $rows] rows, expected 4"

    # the same values in the other order of cells and transitions
    set cells [dict create b [lreverse [dict get $cells b]] a [lreverse [dict get $cells a]]]
    set model [dict create b [lreverse [dict get $model b]] a [lreverse [dict get $model a]]]
    lassign [model::compare $cells $model] worst
    check::near "worst, order reversed" $worst 20.0 1e-9

    # a model slower than the cells counts as much as a faster one
    set model [dict create a [items a {{0 3 0.100} {3 0 0.250}}] b [items b {{0 3 0.143} {3 0 0.240}}]]
    lassign [model::compare $cells $model] worst
    check::near "worst, model slower" $worst 30.0 1e-9
}

check::case model_agreement_bad {
    set cells [dict create a [items a {{0 3 0.100} {3 0 0.250}}] b [items b {{0 3 0.110} {3 0 0.240}}]]
    check::fails "a transition the model leaves out" {
        model::compare $cells [dict create a [items a {{0 3 0.1}}] b [items b {{0 3 0.1} {3 0 0.2}}]]
    } "runs 1 transitions"
    check::fails "a transition only the model runs" {
        model::compare $cells [dict create a [items a {{0 3 0.1} {3 0 0.2} {1 2 0.3}}] b [dict get $cells b]]
    } "the cells do not"
    check::fails "a transition twice" {
        model::compare $cells [dict create a [items a {{0 3 0.1} {0 3 0.2}}] b [dict get $cells b]]
    } "twice"
    check::fails "no cell b" {
        model::compare $cells [dict create a [dict get $cells a]]
    } "have no cell b"
    check::fails "a garbled time" {
        model::compare $cells [dict create a [items a {{0 3 fast} {3 0 0.2}}] b [dict get $cells b]]
    } "not a number"
    check::fails "a cells' time of zero" {
        model::compare [dict create a [items a {{0 3 0} {3 0 0.2}}] b [dict get $cells b]] $cells
    } "not a number above 0"
}

# Gate edges: cell a runs 0 -> 3 -> 0 with straight-line gate edges of known times, and
# the pin holds still, so the pin's pull takes nothing off the gates

# A gate edge from level from to level to: 0% at t50 - 1.25 lead, 10% at t50 - lead,
# 50% at t50, 90% at t50 + tail and 100% at t50 + 1.25 tail, times in ps after start
proc edge_points {start from to t50 lead tail} {
    set points {}
    foreach {offset share} [list [expr {-1.25 * $lead}] 0.0 [expr {-$lead}] 0.1 0 0.5 $tail 0.9 \
                               [expr {1.25 * $tail}] 1.0] {
        lappend points [expr {$start + ($t50 + $offset) * 1e-12}] [expr {$from + $share * ($to - $from)}]
    }
    return $points
}

# Waveform dict of cell a: clock edges at 10, 20 and 30 ns loading 0, 3 and 0
proc edges_data {} {
    set vdrv 1.8
    set g18 [list 0 $vdrv]
    lappend g18 {*}[edge_points 20e-9 $vdrv 0 700 40 60] {*}[edge_points 30e-9 0 $vdrv 620 50 35]
    set g06 [list 0 $vdrv]
    lappend g06 {*}[edge_points 20e-9 $vdrv 0 650 30 45] {*}[edge_points 30e-9 0 $vdrv 760 55 80]
    set clock {0 0 9.9995e-9 0 10.0005e-9 1.8 15e-9 1.8 15.001e-9 0 19.9995e-9 0 20.0005e-9 1.8
               25e-9 1.8 25.001e-9 0 29.9995e-9 0 30.0005e-9 1.8 35e-9 1.8 35.001e-9 0 40.5e-9 0}
    set w1 {0 0 16e-9 0 16.001e-9 1.8 26e-9 1.8 26.001e-9 0}
    set times {}
    for {set k 0} {$k <= 40500} {incr k} {
        lappend times [expr {$k * 1e-12}]
    }
    set data [dict create time $times]
    foreach {name points} [list clk $clock a_w1 $w1 a_w0 $w1 a_g18 $g18 a_g06 $g06] {
        set values {}
        set index 0
        foreach t $times {
            while {$index + 3 < [llength $points] && [lindex $points $index+2] <= $t} {
                incr index 2
            }
            lassign [lrange $points $index $index+3] t0 v0 t1 v1
            if {$t1 eq "" || $t <= $t0} {
                lappend values $v0
            } elseif {$t >= $t1} {
                lappend values $v1
            } else {
                lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
            }
        }
        dict set data $name $values
    }
    dict set data vdrv [lrepeat [llength $times] $vdrv]
    dict set data pa_a [lrepeat [llength $times] 1.0]
    return $data
}

check::case model_edges {
    set params [parameters tests/cases/model_tt.txt]
    set edges [modelfit::edges [edges_data] a $params {g18 g06}]
    foreach {name expected} {a_03_g18_ps 700 a_03_g06_ps 650 a_30_g18_ps 620 a_30_g06_ps 760
                             a_03_g18_lead_ps 40 a_03_g18_tail_ps 60 a_03_g06_lead_ps 30
                             a_03_g06_tail_ps 45 a_30_g18_lead_ps 50 a_30_g18_tail_ps 35
                             a_30_g06_lead_ps 55 a_30_g06_tail_ps 80 a_03_g18_start_ps 7
                             a_30_g06_end_ps 14} {
        check::near $name [dict get $edges $name] $expected 0.5
    }
}

check::case model_edges_bad {
    set params [parameters tests/cases/model_tt.txt]
    set data [edges_data]
    set still $data
    dict set still a_g18 [lrepeat [llength [dict get $data a_g18]] 1.8]
    check::fails "a gate that never moves" {modelfit::edges $still a $params {g18 g06}} "swings"
    dict unset data a_g06
    check::fails "a waveform without one gate" {modelfit::edges $data a $params {g18 g06}} "no column 'a_g06'"
}

# The pin's pull on a gate: a 0.5 V step of the pin through k = 0.3 decays with tau

check::case model_pull {
    set params [parameters tests/cases/model_tt.txt]
    dict set params n06_gate_k_off 0.3
    dict set params n06_gate_tau_off_ps 20
    set times {0 1e-12 2e-12 22e-12 42e-12}
    set pins {0.6 0.6 1.1 1.1 1.1}
    set gates {0 0 0 0 0}
    set pull [modelfit::pull $params n06 $times $gates $pins 1.8 0.6]
    # the step is spread over 1 ps, so it ends at 0.15 V times (tau/h)(1 - e^(-h/tau))
    set top [expr {0.15 * 20.0 * (1 - exp(-1 / 20.0))}]
    check::near "pull after the step" [lindex $pull 2] $top 1e-6
    check::near "pull one tau later" [lindex $pull 3] [expr {$top * exp(-1)}] 1e-6
    check::near "pull two tau later" [lindex $pull 4] [expr {$top * exp(-2)}] 1e-6
}

# Current law: points drawn from known parameters come back

check::case model_current_law {
    foreach {pmos rail truth} {
        1 1.8 {0.75 0.1 0.25 1.8 0.7 0.4 0.06 0.8}
        0 0.6 {0.65 0.05 0.18 1.7 0.5 0.9 0.04 0.6}
    } {
        set points {}
        for {set g 0} {$g <= 18} {incr g} {
            for {set v 4} {$v <= 19} {incr v} {
                set gate [expr {$g * 0.1}]
                set pa [expr {$v * 0.1}]
                lappend points [list $gate $pa [modelfit::law $truth $pmos 1.8 $gate $rail $pa]]
            }
        }
        lassign [modelfit::fit_law $points $pmos 1.8 $rail] fitted rms
        foreach name $modelfit::law_names value $truth found $fitted {
            check::near "$name, pmos $pmos" $found $value [expr {0.01 * abs($value) + 1e-3}]
        }
    }
}

check::case model_current_law_signs {
    # a PMOS pulls the pin up from below its rail and down from above it
    set p {0.75 0.1 0.25 1.8 0.7 0.4 0.02 0.9}
    check::true {[modelfit::law $p 1 1.8 0.0 1.4 1.0] > 0} "PMOS does not pull up"
    check::true {[modelfit::law $p 1 1.8 0.0 1.0 1.4] < 0} "PMOS does not pull down"
    check::true {abs([modelfit::law $p 1 1.8 1.8 1.4 1.0]) < 1e-9} "PMOS conducts with its gate high"
    check::true {[modelfit::law $p 0 1.8 1.8 0.6 1.0] < 0} "NMOS does not pull down"
}

check::case model_core_figures_bad {
    check::fails "no figures" {modelfit::core_figures "Total analysis time (seconds) = 1"} "no pa_pf"
    set log "pa_pf 0 = 1e-11\npa_pf 1 = 1e-11\npa_pf 2 = 1e-11\npa_pf 3 = nan\ncoupling p18 off = 1e-13\nchannel p18 = 1e-12\ngate p18 0 = 0.1 2e-11"
    check::fails "a capacitance that is not a number" {modelfit::core_figures $log} "not a number"
}

# Block figures to parameters: the channel's swing is the break charge less what the off
# coupling carries, over the on coupling's excess; an NMOS break pushes charge out

proc core_log {p18_charge n06_charge} {
    set lines {}
    foreach level {0 1 2 3} value {11e-12 12e-12 13e-12 14e-12} {
        lappend lines "pa_pf $level = $value"
    }
    foreach device {p18 p14 p10 n10 n06} {
        lappend lines "coupling $device off = 0.5e-12" "coupling $device on = 2.5e-12"
        foreach level {0 1 2 3} {
            lappend lines "gate $device $level = 0.2 3e-11"
        }
    }
    lappend lines "channel p18 = $p18_charge" "channel n06 = $n06_charge"
    foreach device {p14 p10 n10} {
        lappend lines "channel $device = [expr {[dict get {p14 1 p10 1 n10 -1} $device] * 2e-12}]"
    }
    return [join $lines \n]
}

check::case model_capacitances_known {
    set params [modelfit::capacitances [modelfit::core_figures [core_log 2.1e-12 -1.9e-12]] 1.8]
    check::near "pin capacitance" [dict get $params pa_pf] 12.5 1e-9
    check::near "p18 channel swing" [dict get $params p18_channel_v] [expr {(2.1 - 0.5 * 1.8) / 2.0}] 1e-9
    check::near "n06 channel swing" [dict get $params n06_channel_v] [expr {(1.9 - 0.5 * 1.8) / 2.0}] 1e-9
    check::near "p18 on coupling" [dict get $params p18_coupling_on_pf] 2.5 1e-9
}

check::case model_capacitances_bad {
    check::fails "a PMOS break that pulls charge out" {
        modelfit::capacitances [modelfit::core_figures [core_log -2.1e-12 -1.9e-12]] 1.8
    } "against its gate's swing"
    check::fails "a break charge below the off coupling's" {
        modelfit::capacitances [modelfit::core_figures [core_log 0.5e-12 -1.9e-12]] 1.8
    } "less than its off coupling gives"
}

# The model: with ideal rails, instant gates and a law that is a plain conductance, each
# step is an exponential of tau = C / (G + 1/R), so its 10-90% time is tau ln 9, and it
# is placed at its delay

proc resistive_case {file} {
    set params [parameters tests/cases/model_tt.txt]
    foreach device {p18 p14 p10 n10 n06} {
        # x stays far below 1, so I = 2 drive Vov^(alpha - gamma) vds / kappa
        dict set params ${device}_drive 250.0
        dict set params ${device}_alpha 2.0
        dict set params ${device}_gamma 1.0
        dict set params ${device}_kappa 1000.0
        dict set params ${device}_lambda 0.0
        dict set params ${device}_body 0.0
        dict set params ${device}_coupling_off_pf 0.0
        dict set params ${device}_coupling_on_pf 0.0
        dict set params ${device}_gate_k_off 0.0
        dict set params ${device}_gate_k_on 0.0
    }
    # every gate of a transition swings at 700 ps within a picosecond, so no dead time
    # stands before the exponential
    dict for {name value} $params {
        if {[regexp {_(lead|tail|start|end)_ps$} $name]} {
            dict set params $name 0.5
        } elseif {[regexp {^[ab]_\d\d_g\w+_ps$} $name]} {
            dict set params $name 700.0
        }
    }
    dict set params rail_pf 1e4
    dict set params rail_ohm 1e-4
    dict set params pa_pf 15.0
    write_parameters $file $params
    return $params
}

check::case model_resistive_step {
    set file [file join $::work resistive.txt]
    set params [resistive_case $file]
    lassign [model::simulate $::work $file {0 0 3 0 3} {0 0 3 0 3} 8 8] waves log
    set data [measure::read $waves]
    set vdrv [dict get $params vdrv]
    set c [expr {([dict get $params load_pf] + [dict get $params pa_pf]) * 1e-12}]
    foreach {device level} {p18 3 n06 0} {
        set rail [dict get $params rail_[lindex {06 10 14 18} $level]_v]
        set vt [dict get $params ${device}_vt]
        set vov [expr {$device eq "p18" ? $rail - $vt : $vdrv - $rail - $vt}]
        set g [expr {2.0 * [dict get $params ${device}_drive] * $vov / 1000.0}]
        set tau($level) [expr {$c / ($g + 1.0 / [dict get $params load_ohm])}]
        set asymptote($level) [expr {$rail * $g / ($g + 1.0 / [dict get $params load_ohm])}]

        # n06 settles below its rail, where the pin is its source and its gate drive grows
        set v $asymptote($level)
        if {$device eq "n06"} {
            for {set i 0} {$i < 50} {incr i} {
                set drive [expr {2.0 * [dict get $params n06_drive] * ($vdrv - $v - $vt) / 1000.0}]
                set v [expr {$rail * $drive / ($drive + 1.0 / [dict get $params load_ohm])}]
            }
        }
        set final($level) $v
    }

    # each step is an exponential towards its asymptote from the old settled level; the
    # 10% and 90% points are those of the settled levels, which for n06 sit off the
    # asymptote
    foreach item [measure::transition_time $data a] {
        set from [dict get $item from]
        set to [dict get $item to]
        set ten [expr {$final($from) + 0.1 * ($final($to) - $final($from))}]
        set ninety [expr {$final($from) + 0.9 * ($final($to) - $final($from))}]
        set expected [expr {$tau($to) * log(($ten - $asymptote($to)) / ($ninety - $asymptote($to))) * 1e9}]
        check::near "10-90% $from->$to, ns" [dict get $item value] $expected [expr {0.01 * $expected}]
    }
    foreach item [measure::delay $data a] {
        set name a_[dict get $item from][dict get $item to]
        set placed [expr {[dict get $params ${name}_d0] + 8 * [dict get $params ${name}_lsb]
                          + 64 * [dict get $params ${name}_q]}]
        # the testbench writes the pin every 2 ps
        check::near "$name delay, ps" [dict get $item value] $placed 2.0
    }
    set times [measure::column $data time]
    foreach window [measure::transitions $data a] {
        set level [dict get $window level]
        set value [measure::settled $times [measure::column $data pa_a] [dict get $window end]]
        check::near "settled level $level, V" $value $final($level) 1e-3
    }
}

# Parameter file rules

check::case model_parameter_file_bad {
    set params [parameters tests/cases/model_tt.txt]
    set file [file join $::work bad.txt]

    dict unset params a_12_g14_ps
    write_parameters $file $params
    check::fails "a gate edge left out" {model::simulate $::work $file {0 1 2} {0 1 2} 8 8} "missing parameter a_12_g14_ps"

    set handle [open tests/cases/model_tt.txt]
    set text [read $handle]
    close $handle
    set handle [open $file w]
    puts $handle "$text\nload_pf 5"
    close $handle
    check::fails "a parameter given twice" {model::simulate $::work $file {0 1 2} {0 1 2} 8 8} "given twice"
}

check::summary
