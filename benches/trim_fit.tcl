# Characterisation measurements and fits of the trim bench

source [file join [file dirname [info script]] measure.tcl]

namespace eval trimfit {}

# Delay from each rising clock edge to the first crossing of node before the next edge,
# in ps, for edges from start to end. Returns rise and fall averages. The level is a
# fraction of vdrv: one half for logic nodes, two thirds for the middle of a PA pin's
# 0.6 to 1.8 V swing, since v06 is a third of vdrv at every corner.
proc trimfit::edge_delays {data node start end {fraction 0.5}} {
    set times [measure::column $data time]
    set clock [measure::column $data clk]
    set drive [measure::column $data vdrv]
    set values [measure::column $data $node]

    set clock_margin {}
    set node_margin {}
    foreach c $clock v $values d $drive {
        lappend clock_margin [expr {$c - $d / 2.0}]
        lappend node_margin [expr {$v - $d * $fraction}]
    }
    set edges [measure::crossings [list $times $clock_margin] 0.0 rise]
    lappend edges [lindex $times end]

    set sums {rise 0.0 fall 0.0}
    set counts {rise 0 fall 0}
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        if {$edge < $start || $edge > $end} {
            continue
        }
        set slice [measure::slice $times $node_margin $edge $next]
        set up [measure::crossing $slice 0.0 rise]
        set down [measure::crossing $slice 0.0 fall]
        if {$up eq "" && $down eq ""} {
            error "$node does not switch after the clock edge at [format %.3f [expr {$edge * 1e9}]] ns"
        }
        if {$up ne "" && ($down eq "" || $up < $down)} {
            set direction rise
            set crossing $up
        } else {
            set direction fall
            set crossing $down
        }
        dict set sums $direction [expr {[dict get $sums $direction] + ($crossing - $edge) * 1e12}]
        dict incr counts $direction
    }
    set result {}
    foreach direction {rise fall} {
        if {[dict get $counts $direction] == 0} {
            error "$node has no $direction edge between [format %.1f [expr {$start * 1e9}]] and\
                   [format %.1f [expr {$end * 1e9}]] ns"
        }
        dict set result $direction [expr {[dict get $sums $direction] / [dict get $counts $direction]}]
    }
    return $result
}

# y = d0 + lsb x + q x^2 through three points
proc trimfit::quadratic {points} {
    if {[llength $points] != 3} {
        error "a quadratic needs three points, got [llength $points]"
    }
    lassign $points p1 p2 p3
    lassign $p1 x1 y1
    lassign $p2 x2 y2
    lassign $p3 x3 y3
    if {$x1 == $x2 || $x2 == $x3 || $x1 == $x3} {
        error "quadratic points share an x value"
    }
    set s12 [expr {($y2 - $y1) / double($x2 - $x1)}]
    set s23 [expr {($y3 - $y2) / double($x3 - $x2)}]
    set q [expr {($s23 - $s12) / double($x3 - $x1)}]
    set lsb [expr {$s12 - $q * ($x1 + $x2)}]
    set d0 [expr {$y1 - $lsb * $x1 - $q * $x1 * $x1}]
    return [list $d0 $lsb $q]
}

# XOR average against the reference-minus-cell delays. Each point is
# {selection delta_rise_ps delta_fall_ps volts}. The detector reads
# gain * vdrv * (|dr - s| + |df - s|) / T, with s the extra delay of the
# selection's path; fitted by least squares in gain and one constant per selection.
proc trimfit::xor_fit {points vdrv period_ps} {
    set rows {}
    foreach point $points {
        lassign $point selection rise fall volts
        if {$selection ni {a b}} {
            error "unknown selection '$selection'"
        }
        if {$rise <= 0 || $fall <= 0} {
            error "reference not later than cell $selection (rise $rise ps, fall $fall ps)"
        }
        lappend rows [list [expr {$vdrv * ($rise + $fall) / $period_ps}] \
                          [expr {$selection eq "a"}] [expr {$selection eq "b"}] $volts]
    }
    foreach selection {a b} {
        if {[llength [lsearch -all -index 0 $points $selection]] < 2} {
            error "selection $selection needs two points"
        }
    }

    # normal equations for volts = gain x + ca [a] + cb [b]
    set m {{0 0 0} {0 0 0} {0 0 0}}
    set v {0 0 0}
    foreach row $rows {
        lassign $row x ia ib y
        set basis [list $x $ia $ib]
        for {set i 0} {$i < 3} {incr i} {
            lset v $i [expr {[lindex $v $i] + [lindex $basis $i] * $y}]
            for {set j 0} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    lassign [solve3 $m $v] gain ca cb
    if {$gain <= 0} {
        error "XOR gain $gain is not positive"
    }
    set scale [expr {2.0 * $gain * $vdrv / $period_ps}]
    return [dict create xor_gain $gain sel_a_ps [expr {-$ca / $scale}] sel_b_ps [expr {-$cb / $scale}]]
}

proc trimfit::solve3 {m v} {
    # Gaussian elimination with partial pivoting
    for {set i 0} {$i < 3} {incr i} {
        lset m $i [concat [lindex $m $i] [lindex $v $i]]
    }
    for {set c 0} {$c < 3} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $m $r $c]) > abs([lindex $m $pivot $c])} {
                set pivot $r
            }
        }
        if {abs([lindex $m $pivot $c]) < 1e-15} {
            error "singular fit"
        }
        set row [lindex $m $pivot]
        lset m $pivot [lindex $m $c]
        lset m $c $row
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $c} {
                continue
            }
            set f [expr {[lindex $m $r $c] / double([lindex $m $c $c])}]
            for {set k $c} {$k < 4} {incr k} {
                lset m $r $k [expr {[lindex $m $r $k] - $f * [lindex $m $c $k]}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < 3} {incr i} {
        lappend x [expr {[lindex $m $i 3] / double([lindex $m $i $i])}]
    }
    return $x
}

# Comparator offset from decisions at known input differences, {volts cmp} each.
# The decision must go from 0 to 1 exactly once as the difference rises.
proc trimfit::offset {decisions} {
    set sorted [lsort -real -index 0 $decisions]
    set flips 0
    set previous ""
    set result ""
    foreach point $sorted {
        lassign $point volts decision
        if {$decision ni {0 1}} {
            error "decision '$decision' at $volts V is not 0 or 1"
        }
        if {$previous ne "" && $decision != [lindex $previous 1]} {
            if {$decision == 0} {
                error "comparator decides 1 at [lindex $previous 0] V and 0 at $volts V"
            }
            incr flips
            set result [expr {-([lindex $previous 0] + $volts) / 2.0}]
        }
        set previous $point
    }
    if {$flips == 0} {
        error "comparator decision never changes between [lindex $sorted 0 0] and [lindex $sorted end 0] V"
    }
    return $result
}
