# Trim bench characterisation fits on known answers
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches trim_fit.tcl]
source [file join [file dirname [info script]] .. benches skew.tcl]
source [file join [file dirname [info script]] .. benches trim.tcl]

set work [check::workdir trim_fit]
file copy -force tests/cases/trim_delays.spice $work

check::case trim_delay_deck {
    check::ngspice [file join $work trim_delays.spice]
}

check::case trim_edge_delays {
    set data [measure::read [file join $work delays.dat]]
    set delays [trimfit::edge_delays $data node 5e-9 45e-9]
    check::near "rise delay" [dict get $delays rise] 300 1
    check::near "fall delay" [dict get $delays fall] 250 1
}

check::case trim_edge_delays_window {
    # only the edges at 20 and 30 ns
    set data [measure::read [file join $work delays.dat]]
    set delays [trimfit::edge_delays $data node 15e-9 35e-9]
    check::near "rise delay" [dict get $delays rise] 300 1
    check::near "fall delay" [dict get $delays fall] 250 1
}

# a node read at two thirds of vdrv, the middle of a PA pin's swing
check::case trim_edge_delays_level {
    set data [measure::read [file join $work delays.dat]]
    set half [trimfit::edge_delays $data node 5e-9 45e-9]
    set third [trimfit::edge_delays $data node 5e-9 45e-9 [expr {2.0 / 3}]]
    check::true {[dict get $third rise] > [dict get $half rise]} "a higher level is not crossed later on the rise"
    check::true {[dict get $third fall] < [dict get $half fall]} "a higher level is not crossed earlier on the fall"
}

check::case trim_edge_delays_still_node {
    set data [measure::read [file join $work delays.dat]]
    check::fails "a node that never switches" {trimfit::edge_delays $data still 5e-9 45e-9} "does not switch"
}

check::case trim_edge_delays_one_edge {
    set data [measure::read [file join $work delays.dat]]
    check::fails "a window with rising edges only" {trimfit::edge_delays $data node 5e-9 15e-9} "no fall edge"
}

check::case trim_quadratic {
    # y = 250 + 6 x + 0.04 x^2 at codes 0, 8 and 15
    set points {}
    foreach x {0 8 15} {
        lappend points [list $x [expr {250 + 6 * $x + 0.04 * $x * $x}]]
    }
    lassign [trimfit::quadratic $points] d0 lsb q
    check::near d0 $d0 250 1e-9
    check::near lsb $lsb 6 1e-9
    check::near q $q 0.04 1e-9
    lassign [trimfit::quadratic [lreverse $points]] d0 lsb q
    check::near "lsb, points reversed" $lsb 6 1e-9
}

check::case trim_quadratic_bad {
    check::fails "two points at one code" {trimfit::quadratic {{0 1} {0 2} {3 4}}} "share an x"
    check::fails "two points" {trimfit::quadratic {{0 1} {3 4}}} "three points"
}

# XOR points made from gain 0.9 and selector paths of 10 ps (a) and 25 ps (b)
proc xor_points {gain path_a path_b} {
    set points {}
    foreach {cell path} [list a $path_a b $path_b] {
        foreach {rise fall} {120 100 300 280 500 470} {
            set volts [expr {$gain * 1.8 * (($rise - $path) + ($fall - $path)) / 20000.0}]
            lappend points [list $cell $rise $fall $volts]
        }
    }
    return $points
}

check::case trim_xor_fit {
    set fit [trimfit::xor_fit [xor_points 0.9 10 25] 1.8 20000]
    check::near "XOR gain" [dict get $fit xor_gain] 0.9 1e-6
    check::near "path a" [dict get $fit sel_a_ps] 10 1e-6
    check::near "path b" [dict get $fit sel_b_ps] 25 1e-6
    set fit [trimfit::xor_fit [xor_points 0.9 25 10] 1.8 20000]
    check::near "path a, swapped" [dict get $fit sel_a_ps] 25 1e-6
    check::near "path b, swapped" [dict get $fit sel_b_ps] 10 1e-6
}

check::case trim_xor_fit_bad {
    check::fails "reference earlier than the cell" {
        trimfit::xor_fit {{a -20 100 0.01} {a 100 100 0.02} {b 50 50 0.01} {b 60 60 0.012}} 1.8 20000
    } "not later"
    check::fails "one point for cell b" {
        trimfit::xor_fit {{a 20 100 0.01} {a 100 100 0.02} {b 50 50 0.01}} 1.8 20000
    } "needs two points"
}

check::case trim_offset {
    # flips between +1.5 and +3 mV: the comparator needs 2.25 mV more, an offset of -2.25 mV
    set decisions {{-0.003 0} {-0.0015 0} {0 0} {0.0015 0} {0.003 1} {0.006 1}}
    check::near "offset" [trimfit::offset $decisions] -0.00225 1e-9
    check::near "offset, input reversed" [trimfit::offset [lreverse $decisions]] -0.00225 1e-9
    check::near "offset, negative side" [trimfit::offset {{-0.003 0} {-0.0015 1} {0 1}}] 0.00225 1e-9
}

check::case trim_offset_bad {
    check::fails "no flip" {trimfit::offset {{-0.003 0} {0 0} {0.003 0}}} "never changes"
    check::fails "flip back" {trimfit::offset {{-0.003 0} {0 1} {0.003 0}}} "decides 1"
    check::fails "garbled decision" {trimfit::offset {{-0.003 0} {0 x}}} "not 0 or 1"
}

# Spread about the mean of the 0->3 and 3->0 skews: the mean here is 7 ps, 2->0 is
# 8.5 ps from it and 1->2 5 ps
proc spread_case {order} {
    set skews {10 4 3 12 -1.5}
    set pairs {03 30 01 12 20}
    if {$order eq "reversed"} {
        set skews [lreverse $skews]
        set pairs [lreverse $pairs]
    }
    return [dict create skews $skews transitions $pairs worst 12]
}

check::case trim_spread {
    check::near "spread" [skew::spread [spread_case forward]] 8.5 1e-9
    check::near "spread, order reversed" [skew::spread [spread_case reversed]] 8.5 1e-9
    set positive [dict create skews {10 4 3 12} transitions {03 30 01 12} worst 12]
    check::near "spread without 2->0" [skew::spread $positive] 5 1e-9
}

check::case trim_spread_missing {
    set offsets [dict create skews {10 3 12} transitions {03 01 12} worst 12]
    check::fails "no 3->0 transition" {skew::spread $offsets} "no 30 transition"
}

# The fitted cell delays become the model's 0->3 and 3->0 transitions, and the other
# transitions take their step a code from them: 0->1 is an up-step and 2->1 a down-step

check::case trim_transition_names {
    set params [dict create xor_gain 1.0]
    foreach cell {a b} {
        foreach {edge d0} {rise 250 fall 260} {
            dict set params cell_${cell}_${edge}_d0 [expr {$d0 + ($cell eq "b" ? 5 : 0)}]
            dict set params cell_${cell}_${edge}_lsb [expr {$edge eq "rise" ? 6.0 : 5.5}]
            dict set params cell_${cell}_${edge}_q [expr {$edge eq "rise" ? 0.04 : 0.03}]
        }
    }
    set named [trim::transition_names $params]
    check::near "a 0->3 d0" [dict get $named a_03_d0] 250 0
    check::near "a 3->0 d0" [dict get $named a_30_d0] 260 0
    check::near "b 0->3 d0" [dict get $named b_03_d0] 255 0
    check::near "b 3->0 lsb" [dict get $named b_30_lsb] 5.5 0
    check::true {![dict exists $named cell_a_rise_d0]} "the old name is left in"
    check::true {[dict get $named xor_gain] == 1.0} "the detector's own parameters are lost"
}

check::case trim_delays_at_mid {
    set params [dict create a_03_lsb 6.0 a_03_q 0.04 a_30_lsb 5.5 a_30_q 0.03]
    set items {}
    foreach {from to value} {0 1 900 2 1 950 0 3 880} {
        lappend items [dict create cell a from $from to $to edge 0 value $value]
    }
    foreach order {forward reversed} {
        set result [trim::delays_at_mid a $items $params]
        check::near "0->1 d0, $order" [dict get $result a_01_d0] [expr {900 - 8 * 6.0 - 64 * 0.04}] 1e-9
        check::near "0->1 step, $order" [dict get $result a_01_lsb] 6.0 0
        check::near "2->1 d0, $order" [dict get $result a_21_d0] [expr {950 - 8 * 5.5 - 64 * 0.03}] 1e-9
        check::near "2->1 step, $order" [dict get $result a_21_q] 0.03 0
        check::true {![dict exists $result a_03_d0]} "0->3 taken from the mid-code run, $order"
        set items [lreverse $items]
    }
    check::fails "a transition twice" {
        trim::delays_at_mid a [concat $items [lrange $items 0 0]] $params
    } "twice"
}

# an .ic on a node that is not in the netlist is dropped by ngspice with a warning, and
# the trim bench's ngspice session must stop on it
check::case trim_ic_missing_node {
    file copy -force tests/cases/trim_ic_nodes.spice tests/cases/trim_ic_missing_node.spice $work
    set channel [trim::start [file join $work trim_ic_nodes.spice]]
    trim::command $channel run
    trim::finish $channel
    check::fails "an .ic on a missing node" {
        set channel [trim::start [file join $work trim_ic_missing_node.spice]]
        trim::command $channel run
    } "xr.gone"
}

check::summary
