# Waveform measurements for the bench post scripts

namespace eval measure {
    # rail suffixes in level-code order (0 = 0.6 V ... 3 = 1.8 V)
    variable rails {06 10 14 18}

    # devices of each level's switch: gate column, kind (p: pfet_01v8, l: nfet_01v8_lvt,
    # n: nfet_01v8) and the level of its rail
    variable devices {
        0 {{g06 n 0}}
        1 {{g10p p 1} {g10n l 1}}
        2 {{g14 p 2}}
        3 {{g18 p 3}}
    }

    # threshold replica columns by kind and rail level
    variable replicas {p {3 tp18 2 tp14 1 tp10} l {1 tl10 0 tl06} n {0 tn06}}

    # settled values are taken this long before the next clock edge, in s
    variable settle 0.5e-9
}

# Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc measure::read {file {required {}}} {
    if {![file isfile $file]} {
        error "waveform file $file is missing"
    }
    set handle [open $file]
    set text [::read $handle]
    close $handle

    # header
    set lines [split $text \n]
    set first 0
    while {$first < [llength $lines] && [string trim [lindex $lines $first]] eq ""} {
        incr first
    }
    if {$first == [llength $lines]} {
        error "waveform file $file is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines $first]]
    if {[lindex $names 0] ne "time"} {
        error "$file: the header starts with '[lindex $names 0]', expected 'time'"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$file: the header repeats a column name"
    }
    foreach name $required {
        if {$name ni $names} {
            error "$file: no column '$name' in the header"
        }
    }
    set width [llength $names]

    # rows
    set rows {}
    set previous ""
    for {set number [expr {$first + 1}]} {$number < [llength $lines]} {incr number} {
        set line [lindex $lines $number]
        if {[string trim $line] eq ""} {
            continue
        }
        set where "$file line [expr {$number + 1}]"

        # letters other than an exponent rule out nan, inf and hex forms
        if {[regexp {[^\s0-9eE.+-]} $line] || [catch {llength $line} count]} {
            error "$where: not a row of numbers: '[string range $line 0 60]'"
        }
        if {$count != $width} {
            error "$where: $count values, expected $width"
        }
        if {[catch {::tcl::mathop::+ {*}$line}]} {
            foreach field $line {
                if {![string is double -strict $field]} {
                    error "$where: '$field' is not a number"
                }
            }
        }
        set time [lindex $line 0]
        if {$previous ne "" && $time <= $previous} {
            error "$where: time $time does not increase"
        }
        set previous $time
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$file: [llength $rows] rows of data, expected at least 2"
    }

    set data {}
    set index 0
    foreach name $names {
        dict set data $name [lmap row $rows {lindex $row $index}]
        incr index
    }
    return $data
}

proc measure::column {data name} {
    if {![dict exists $data $name]} {
        error "the waveform has no column '$name'"
    }
    return [dict get $data $name]
}

# Index k of the sample pair that holds t, times(k) <= t <= times(k+1)
proc measure::segment {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time [format %.4g $t] s is outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Linear interpolation of one column at time t
proc measure::at {times values t} {
    set k [segment $times $t]
    set t0 [lindex $times $k]
    set t1 [lindex $times $k+1]
    set v0 [lindex $values $k]
    set v1 [lindex $values $k+1]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times and values of one column from start to end, both ends interpolated
proc measure::slice {times values start end} {
    set k [segment $times $start]
    set stamps [list $start]
    set points [list [at $times $values $start]]
    incr k
    while {$k < [llength $times] && [lindex $times $k] < $end} {
        if {[lindex $times $k] > $start} {
            lappend stamps [lindex $times $k]
            lappend points [lindex $values $k]
        }
        incr k
    }
    lappend stamps $end
    lappend points [at $times $values $end]
    return [list $stamps $points]
}

# First time at or after `after` that a sliced column crosses level
proc measure::crossing {slice level direction {after -Inf}} {
    lassign $slice stamps points
    set t0 [lindex $stamps 0]
    set v0 [lindex $points 0]
    foreach t1 [lrange $stamps 1 end] v1 [lrange $points 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $after} {
                return $t
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return ""
}

# Every crossing of level in one direction
proc measure::crossings {slice level direction} {
    set result {}
    set after -Inf
    while {[set t [crossing $slice $level $direction $after]] ne ""} {
        lappend result $t
        set after [expr {$t + 1e-18}]
    }
    return $result
}

# First time that a sliced column is inside (enter) or outside (leave) the band -limit..limit
proc measure::band {slice limit mode} {
    lassign $slice stamps points
    set t0 [lindex $stamps 0]
    set v0 [lindex $points 0]
    set inside [expr {abs($v0) < $limit}]
    if {($mode eq "enter") == $inside} {
        return $t0
    }
    foreach t1 [lrange $stamps 1 end] v1 [lrange $points 1 end] {
        if {$mode eq "enter"} {
            if {$v0 >= $limit && $v1 < $limit} {
                set bound $limit
            } elseif {$v0 <= -$limit && $v1 > -$limit} {
                set bound [expr {-$limit}]
            } else {
                set bound ""
            }
        } else {
            if {$v1 >= $limit} {
                set bound $limit
            } elseif {$v1 <= -$limit} {
                set bound [expr {-$limit}]
            } else {
                set bound ""
            }
        }
        if {$bound ne ""} {
            return [expr {$t0 + ($bound - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return ""
}

# Rows of the data from time start to end
proc measure::between {data start end} {
    set times [column $data time]
    set first [expr {max([lsearch -sorted -real -bisect $times $start], 0)}]
    set last [lsearch -sorted -real -bisect $times $end]
    set result {}
    dict for {name values} $data {
        dict set result $name [lrange $values $first $last]
    }
    return $result
}

# Edge time and level code of every rising clock edge, for one cell
proc measure::symbols {data cell} {
    set times [column $data time]
    set clock [column $data clk]
    set drive [column $data vdrv]
    set high [column $data ${cell}_w1]
    set low [column $data ${cell}_w0]

    set symbols {}
    set floor 0
    set count [llength $times]
    for {set k 0} {$k < $count - 1} {incr k} {
        set d0 [expr {[lindex $clock $k] - [lindex $drive $k] / 2.0}]
        set d1 [expr {[lindex $clock $k+1] - [lindex $drive $k+1] / 2.0}]
        if {!($d0 < 0 && $d1 >= 0)} {
            continue
        }
        set t0 [lindex $times $k]
        set t1 [lindex $times $k+1]
        set edge [expr {$t0 - $d0 * ($t1 - $t0) / ($d1 - $d0)}]

        # word at the foot of the clock rise, so a word that changes just after the edge is not seen
        set j $k
        while {$j > $floor && [lindex $clock $j] > 0.1 * [lindex $drive $j]} {
            incr j -1
        }
        set half [expr {[lindex $drive $j] / 2.0}]
        set level [expr {2 * ([lindex $high $j] > $half) + ([lindex $low $j] > $half)}]
        lappend symbols [list $edge $level]
        set floor [expr {$k + 1}]
    }
    if {[llength $symbols] == 0} {
        error "no rising clock edge in the waveform"
    }
    return $symbols
}

# Symbols with a whole window: start and end times, level and the level before
proc measure::windows {data cell} {
    set symbols [symbols $data $cell]
    if {[llength $symbols] < 2} {
        error "cell $cell: only one clock edge in the waveform"
    }
    set gaps {}
    foreach this [lrange $symbols 0 end-1] next [lrange $symbols 1 end] {
        lappend gaps [expr {[lindex $next 0] - [lindex $this 0]}]
    }
    set period [lindex [lsort -real $gaps] [expr {[llength $gaps] / 2}]]
    set last [lindex [column $data time] end]

    # the last symbol counts only when the data covers its whole period
    set windows {}
    set old ""
    set index 0
    foreach symbol $symbols {
        lassign $symbol start level
        incr index
        if {$index < [llength $symbols]} {
            set end [lindex $symbols $index 0]
        } else {
            set end [expr {$start + $period}]
            if {$end > $last + 1e-3 * $period} {
                break
            }
            set end [expr {min($end, $last)}]
        }
        lappend windows [dict create cell $cell start $start end $end old $old level $level]
        set old $level
    }
    return $windows
}

# Windows whose level differs from the one before
proc measure::transitions {data cell} {
    set result {}
    foreach window [windows $data $cell] {
        if {[dict get $window old] ne "" && [dict get $window old] != [dict get $window level]} {
            lappend result $window
        }
    }
    if {[llength $result] == 0} {
        error "cell $cell: no transition between distinct levels"
    }
    return $result
}

proc measure::item {window value} {
    return [dict create cell [dict get $window cell] from [dict get $window old] \
                to [dict get $window level] edge [dict get $window start] value $value]
}

proc measure::describe {window} {
    return "cell [dict get $window cell] [dict get $window old]->[dict get $window level]\
            at [format %.3f [expr {[dict get $window start] * 1e9}]] ns"
}

# Column value just before time t settles into the next symbol
proc measure::settled {times values t} {
    variable settle
    return [at $times $values [expr {$t - $settle}]]
}

# |pa - ideal level| before every next edge, in mV
proc measure::level_error {data cell} {
    variable rails
    variable settle
    set times [column $data time]
    set output [column $data pa_$cell]
    set result {}
    foreach window [windows $data $cell] {
        set end [dict get $window end]
        if {$end - $settle < [dict get $window start]} {
            error "[describe $window]: symbol shorter than the settling offset"
        }
        set rail [column $data r[lindex $rails [dict get $window level]]]
        set offset [expr {abs([settled $times $output $end] - [settled $times $rail $end])}]
        lappend result [item $window [expr {$offset * 1e3}]]
    }
    return $result
}

# 10-90% time, from where the output leaves the old level's band of 10% of the step in
# either direction to its 90% crossing, in ns
proc measure::transition_time {data cell} {
    set times [column $data time]
    set output [column $data pa_$cell]
    set result {}
    foreach window [transitions $data $cell] {
        set start [dict get $window start]
        set end [dict get $window end]
        set old [settled $times $output $start]
        set new [settled $times $output $end]
        if {$new == $old} {
            error "[describe $window]: the output does not move"
        }
        set direction [expr {$new > $old ? "rise" : "fall"}]
        lassign [slice $times $output $start $end] stamps points
        set offsets [lmap point $points {expr {$point - $old}}]
        set leave [band [list $stamps $offsets] [expr {0.1 * abs($new - $old)}] leave]
        if {$leave eq ""} {
            error "[describe $window]: the output never leaves the old level"
        }
        set t90 [crossing [list $stamps $points] [expr {$old + 0.9 * ($new - $old)}] $direction $leave]
        if {$t90 eq ""} {
            error "[describe $window]: the output never reaches 90%"
        }
        lappend result [item $window [expr {($t90 - $leave) * 1e9}]]
    }
    return $result
}

# Clock edge to the output's 50% crossing between the settled levels, in ps
proc measure::delay {data cell} {
    set times [column $data time]
    set output [column $data pa_$cell]
    set result {}
    foreach window [transitions $data $cell] {
        set start [dict get $window start]
        set end [dict get $window end]
        set old [settled $times $output $start]
        set new [settled $times $output $end]
        if {$new == $old} {
            error "[describe $window]: the output does not move"
        }
        set direction [expr {$new > $old ? "rise" : "fall"}]
        set middle [crossing [slice $times $output $start $end] [expr {($old + $new) / 2.0}] $direction]
        if {$middle eq ""} {
            error "[describe $window]: the output never crosses 50%"
        }
        lappend result [item $window [expr {($middle - $start) * 1e12}]]
    }
    return $result
}

# Worst distance of one transition's b - a delay from the mean of the 0->3 and 3->0 ones
proc measure::spread {delays_a delays_b} {
    set skews {}
    foreach item $delays_a {
        set key [dict get $item from]->[dict get $item to]
        if {[dict exists $skews $key]} {
            error "transition $key appears twice in cell a"
        }
        dict set skews $key [expr {-[dict get $item value]}]
    }
    set seen {}
    foreach item $delays_b {
        set key [dict get $item from]->[dict get $item to]
        if {![dict exists $skews $key]} {
            error "transition $key of cell b is missing in cell a"
        }
        if {$key in $seen} {
            error "transition $key appears twice in cell b"
        }
        lappend seen $key
        dict set skews $key [expr {[dict get $skews $key] + [dict get $item value]}]
    }
    if {[llength $seen] != [dict size $skews]} {
        error "the cells do not run the same transitions"
    }
    foreach key {0->3 3->0} {
        if {![dict exists $skews $key]} {
            error "no $key transition in both cells"
        }
    }
    set mean [expr {([dict get $skews 0->3] + [dict get $skews 3->0]) / 2.0}]
    set worst 0.0
    dict for {key skew} $skews {
        set worst [expr {max($worst, abs($skew - $mean))}]
    }
    return [dict create skews $skews mean $mean value $worst]
}

# Sum over rails of min(sink, sources above) for currents in level order
proc measure::flow {currents} {
    set above 0.0
    set total 0.0
    foreach current [lreverse $currents] {
        set total [expr {$total + min(max(0.0, -$current), $above)}]
        set above [expr {$above + max(0.0, $current)}]
    }
    return $total
}

# Sink minus sources above, per rail, where flow bends
proc measure::kinks {currents} {
    set above 0.0
    set result {}
    foreach current [lreverse $currents] {
        lappend result [expr {max(0.0, -$current) - $above}]
        set above [expr {$above + max(0.0, $current)}]
    }
    return $result
}

proc measure::blend {first second u} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a + $u * ($b - $a)}]
    }
    return $result
}

# Exact integral of flow between two samples of linearly interpolated currents
proc measure::segment_charge {t0 t1 first second} {
    # zero crossings of the currents
    set cuts {0.0 1.0}
    foreach a $first b $second {
        if {($a < 0) != ($b < 0) && $a != $b} {
            lappend cuts [expr {$a / ($a - $b)}]
        }
    }
    set cuts [lsort -real -unique $cuts]

    # between them flow is linear except where a sink meets its sources
    set points $cuts
    foreach u0 [lrange $cuts 0 end-1] u1 [lrange $cuts 1 end] {
        set k0 [kinks [blend $first $second $u0]]
        set k1 [kinks [blend $first $second $u1]]
        foreach a $k0 b $k1 {
            if {($a < 0) != ($b < 0) && $a != $b} {
                lappend points [expr {$u0 + ($u1 - $u0) * $a / ($a - $b)}]
            }
        }
    }
    set points [lsort -real -unique $points]

    set charge 0.0
    set previous ""
    foreach u $points {
        set value [flow [blend $first $second $u]]
        if {$previous ne ""} {
            set charge [expr {$charge + 0.5 * ($value + $previous) * ($u - $last)}]
        }
        set previous $value
        set last $u
    }
    return [expr {$charge * ($t1 - $t0)}]
}

# Conduction margin of one switch device at every sample, positive while it conducts.
# The source is the rail or the output, whichever is on the conducting side (the higher
# for a pfet, the lower for an nfet), and its threshold comes from the replica of that
# kind at that source. On the output side the threshold is the output voltage plus the
# replica's gate-source voltage at the nearest rail that it passes, which holds the
# body effect within one level.
proc measure::conduction {data cell device} {
    variable replicas
    variable rails
    lassign $device gate kind level
    set gates [column $data ${cell}_$gate]
    set output [column $data pa_$cell]
    set family [dict get $replicas $kind]
    set own [column $data ${cell}_t[string index $kind 0][lindex $rails $level]]
    set rail [column $data r[lindex $rails $level]]

    # gate-source voltage of the replica at each rail of this kind, in level order
    set levels [lsort -integer [dict keys $family]]
    foreach other $levels {
        set replica [column $data ${cell}_[dict get $family $other]]
        set supply [column $data r[lindex $rails $other]]
        lappend shifts [lmap t $replica v $supply {expr {$t - $v}}]
        lappend supplies $supply
    }

    set result {}
    set count [llength $gates]
    for {set k 0} {$k < $count} {incr k} {
        set pa [lindex $output $k]
        set threshold [lindex $own $k]
        set v [lindex $rail $k]
        if {($kind eq "p" && $pa > $v) || ($kind ne "p" && $pa < $v)} {
            # nearest rail of this kind to the output
            set best 0
            set distance Inf
            foreach shift $shifts supply $supplies {
                set d [expr {abs([lindex $supply $k] - $pa)}]
                if {$d < $distance} {
                    set distance $d
                    set best [lindex $shift $k]
                }
            }
            set threshold [expr {$pa + $best}]
        }
        if {$kind eq "p"} {
            lappend result [expr {$threshold - [lindex $gates $k]}]
        } else {
            lappend result [expr {[lindex $gates $k] - $threshold}]
        }
    }
    return $result
}

# Conduction margins of every device of one level's switch
proc measure::margins {data cell level} {
    variable devices
    set result {}
    foreach device [dict get $devices $level] {
        lappend result [conduction $data $cell $device]
    }
    return $result
}

# Charge from a higher rail into a lower one through the switch channels, in pC.
# A rail's current counts only while its switch conducts by its gate, so the charge
# that a switch's own gate swing couples into its rail while it is off never counts.
# While a switch conducts its gate current is counted too, so the figure bounds the
# channel charge from above.
proc measure::cross_charge {data cell} {
    variable rails
    set times [column $data time]
    set currents {}
    set states {}
    foreach level {0 1 2 3} {
        lappend currents [column $data ${cell}_i[lindex $rails $level]]
        lappend states [margins $data $cell $level]
    }
    set result {}
    foreach window [transitions $data $cell] {
        set start [dict get $window start]
        set end [dict get $window end]
        set first [expr {max([lsearch -sorted -real -bisect $times $start], 0)}]
        set last [expr {min([lsearch -sorted -real -bisect $times $end] + 1, [llength $times] - 1)}]
        set charge 0.0
        for {set k $first} {$k < $last} {incr k} {
            set t0 [lindex $times $k]
            set t1 [lindex $times $k+1]
            set lower [expr {max($t0, $start)}]
            set upper [expr {min($t1, $end)}]
            if {$upper <= $lower} {
                continue
            }

            # cut the segment where a device starts or stops conducting
            set cuts [list [expr {($lower - $t0) / ($t1 - $t0)}] [expr {($upper - $t0) / ($t1 - $t0)}]]
            foreach level_states $states {
                foreach margin $level_states {
                    set a [lindex $margin $k]
                    set b [lindex $margin $k+1]
                    if {($a > 0) != ($b > 0) && $a != $b} {
                        set u [expr {$a / ($a - $b)}]
                        if {$u > [lindex $cuts 0] && $u < [lindex $cuts 1]} {
                            lappend cuts $u
                        }
                    }
                }
            }
            set cuts [lsort -real -unique $cuts]
            foreach u0 [lrange $cuts 0 end-1] u1 [lrange $cuts 1 end] {
                set middle [expr {($u0 + $u1) / 2.0}]
                set ends {{} {}}
                foreach current $currents level_states $states {
                    set on 0
                    foreach margin $level_states {
                        set a [lindex $margin $k]
                        set b [lindex $margin $k+1]
                        if {$a + $middle * ($b - $a) > 0} {
                            set on 1
                        }
                    }
                    set a [lindex $current $k]
                    set b [lindex $current $k+1]
                    lset ends 0 end+1 [expr {$on * ($a + $u0 * ($b - $a))}]
                    lset ends 1 end+1 [expr {$on * ($a + $u1 * ($b - $a))}]
                }
                set charge [expr {$charge + [segment_charge [expr {$t0 + $u0 * ($t1 - $t0)}] \
                    [expr {$t0 + $u1 * ($t1 - $t0)}] {*}$ends]}]
            }
        }
        lappend result [item $window [expr {$charge * 1e12}]]
    }
    return $result
}

# First time in the window that one of a switch's devices starts (on) or the last that
# it stops (off) conducting
proc measure::switch_edge {times margins start end mode window} {
    set found {}
    foreach margin $margins {
        set slice [slice $times $margin $start $end]
        if {$mode eq "on"} {
            set t [crossing $slice 0.0 rise]
        } else {
            set t ""
            foreach t [crossings $slice 0.0 fall] {}
        }
        if {$t ne ""} {
            lappend found $t
        }
    }
    if {[llength $found] == 0} {
        error "[describe $window]: the [expr {$mode eq "on" ? "new" : "old"}] switch never turns $mode"
    }
    return [expr {$mode eq "on" ? [::tcl::mathfunc::min {*}$found] : [::tcl::mathfunc::max {*}$found]}]
}

# From the old switch's gate crossing its off threshold to the new switch's gate
# crossing its on threshold, in ps; negative is overlap
proc measure::dead_time {data cell} {
    set times [column $data time]
    set result {}
    foreach window [transitions $data $cell] {
        set start [dict get $window start]
        set end [dict get $window end]
        set off [switch_edge $times [margins $data $cell [dict get $window old]] $start $end off $window]
        set on [switch_edge $times [margins $data $cell [dict get $window level]] $start $end on $window]
        lappend result [item $window [expr {($on - $off) * 1e12}]]
    }
    return $result
}

# Dip of the output below its old level on an up-step, in % of the step
proc measure::droop {data cell} {
    set times [column $data time]
    set output [column $data pa_$cell]
    set result {}
    foreach window [transitions $data $cell] {
        if {[dict get $window level] < [dict get $window old]} {
            continue
        }
        set start [dict get $window start]
        set end [dict get $window end]
        set old [settled $times $output $start]
        set new [settled $times $output $end]
        set lowest [::tcl::mathfunc::min {*}[lindex [slice $times $output $start $end] 1]]
        set dip [expr {max(0.0, $old - $lowest)}]
        lappend result [item $window [expr {100.0 * $dip / ($new - $old)}]]
    }
    return $result
}

# Make edge minus guard release of the new switch, in ps. A switch with two make nodes
# (tg10) is timed on the earlier one.
proc measure::guard_margin {data cell} {
    variable rails
    set times [column $data time]
    set drive [column $data vdrv]
    set result {}
    foreach window [transitions $data $cell] {
        set start [dict get $window start]
        set end [dict get $window end]
        set rail [lindex $rails [dict get $window level]]
        set half [expr {[at $times $drive $start] / 2.0}]
        set nodes [expr {$rail eq "10" ? {m10p m10n} : "m$rail"}]
        set edges {}
        foreach node $nodes {
            set t [crossing [slice $times [column $data ${cell}_$node] $start $end] $half rise]
            if {$t eq ""} {
                error "[describe $window]: no make edge on ${cell}_$node"
            }
            lappend edges $t
        }
        set make [::tcl::mathfunc::min {*}$edges]

        # the guard may already be released at the edge
        set guard [slice $times [column $data ${cell}_r$rail] $start $end]
        if {[at {*}$guard $make] > $half} {
            set release $start
            foreach t [crossings $guard $half rise] {
                if {$t <= $make} {
                    set release $t
                }
            }
        } else {
            set release [crossing $guard $half rise $make]
            if {$release eq ""} {
                error "[describe $window]: ${cell}_r$rail never releases"
            }
        }
        lappend result [item $window [expr {($make - $release) * 1e12}]]
    }
    return $result
}

# Enable rising to the last time the output is outside the band around expected, in ns
proc measure::wake {data enable output expected {tolerance 0.02}} {
    set times [column $data time]
    set drive [column $data vdrv]
    set margin {}
    foreach value [column $data $enable] supply $drive {
        lappend margin [expr {$value - $supply / 2.0}]
    }
    set start [crossing [list $times $margin] 0.0 rise]
    if {$start eq ""} {
        error "$enable never rises through vdrv/2"
    }
    set values [column $data $output]
    if {[string is double -strict $expected]} {
        set targets [lrepeat [llength $times] $expected]
    } else {
        set targets [column $data $expected]
    }

    # distance beyond the band: positive outside
    set excess {}
    foreach value $values target $targets {
        lappend excess [expr {abs($value - $target) - $tolerance * abs($target)}]
    }
    if {[lindex $excess end] > 0} {
        error "$output never settles within [expr {100 * $tolerance}]% of $expected"
    }
    set k [expr {[llength $times] - 1}]
    while {$k > 0 && [lindex $times $k-1] >= $start && [lindex $excess $k-1] <= 0} {
        incr k -1
    }
    if {$k == 0 || [lindex $times $k-1] < $start} {
        return 0.0
    }

    # exit through the upper or lower band edge
    set t0 [lindex $times $k-1]
    set t1 [lindex $times $k]
    set d0 [expr {[lindex $values $k-1] - [lindex $targets $k-1]}]
    set d1 [expr {[lindex $values $k] - [lindex $targets $k]}]
    set b0 [expr {$tolerance * abs([lindex $targets $k-1])}]
    set b1 [expr {$tolerance * abs([lindex $targets $k])}]
    if {$d0 > 0} {
        set f0 [expr {$d0 - $b0}]
        set f1 [expr {$d1 - $b1}]
    } else {
        set f0 [expr {$d0 + $b0}]
        set f1 [expr {$d1 + $b1}]
    }
    set t [expr {$f1 == $f0 ? $t1 : $t0 + $f0 * ($t1 - $t0) / ($f0 - $f1)}]
    return [expr {($t - $start) * 1e9}]
}

# Items from one level to another
proc measure::select {items from to} {
    set result {}
    foreach item $items {
        if {[dict get $item from] eq $from && [dict get $item to] eq $to} {
            lappend result $item
        }
    }
    return $result
}

# Item with the largest (max) or smallest (min) value
proc measure::worst {items {mode max}} {
    if {[llength $items] == 0} {
        error "no values to pick the $mode from"
    }
    set best [lindex $items 0]
    foreach item [lrange $items 1 end] {
        set value [dict get $item value]
        if {($mode eq "max" && $value > [dict get $best value])
            || ($mode eq "min" && $value < [dict get $best value])} {
            set best $item
        }
    }
    return $best
}
