# Branch skew between the outputs of cells a and b running the same levels

source [file join [file dirname [info script]] measure.tcl]

namespace eval skew {}

# Signed t_b - t_a of the 50% crossings per transition, in ps, and the largest magnitude
proc skew::offsets {data} {
    set windows [::measure::transitions $data a]

    # cell b may have its own word bits; they must carry the same levels
    if {[dict exists $data b_w1] || [dict exists $data b_w0]} {
        set levels {}
        foreach symbol [::measure::symbols $data a] {
            lappend levels [lindex $symbol 1]
        }
        set others {}
        foreach symbol [::measure::symbols $data b] {
            lappend others [lindex $symbol 1]
        }
        if {$levels ne $others} {
            error "cells a and b run different levels: a $levels, b $others"
        }
    }

    set times [::measure::column $data time]
    set skews {}
    set pairs {}
    foreach window $windows {
        set start [dict get $window start]
        set end [dict get $window end]
        set crossings {}
        foreach cell {a b} {
            set output [::measure::column $data pa_$cell]
            set old [::measure::settled $times $output $start]
            set new [::measure::settled $times $output $end]
            if {$new == $old} {
                error "[::measure::describe $window]: pa_$cell does not move"
            }
            set direction [expr {$new > $old ? "rise" : "fall"}]
            set slice [::measure::slice $times $output $start $end]
            set crossing [::measure::crossing $slice [expr {($old + $new) / 2.0}] $direction]
            if {$crossing eq ""} {
                error "[::measure::describe $window]: pa_$cell never crosses 50%"
            }
            lappend crossings $crossing
        }
        lassign $crossings a b
        lappend skews [expr {($b - $a) * 1e12}]
        lappend pairs "[dict get $window old][dict get $window level]"
    }

    set worst 0.0
    foreach value $skews {
        set worst [expr {max($worst, abs($value))}]
    }
    return [dict create skews $skews transitions $pairs worst $worst]
}

# Largest distance of one transition's skew from the mean of the 0->3 and 3->0 skews,
# the part of the skew that the detector cannot see
proc skew::spread {offsets} {
    set skews [dict get $offsets skews]
    set pairs [dict get $offsets transitions]
    set toggle {}
    foreach pair {03 30} {
        set index [lsearch -exact $pairs $pair]
        if {$index < 0} {
            error "no $pair transition among [join $pairs { }]"
        }
        lappend toggle [lindex $skews $index]
    }
    set mean [expr {([lindex $toggle 0] + [lindex $toggle 1]) / 2.0}]
    set spread 0.0
    foreach value $skews {
        set spread [expr {max($spread, abs($value - $mean))}]
    }
    return $spread
}
