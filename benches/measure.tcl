# Waveform measurements for the bench post scripts

namespace eval measure {
    # rail suffixes in level-code order (0 = 0.6 V ... 3 = 1.8 V)
    variable rails {06 10 14 18}

    # current that counts a switch as conducting, in A
    variable conducting 1e-3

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

# 10-90% time between the settled levels, in ns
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
        set slice [slice $times $output $start $end]
        set t10 [crossing $slice [expr {$old + 0.1 * ($new - $old)}] $direction]
        if {$t10 eq ""} {
            error "[describe $window]: the output never reaches 10%"
        }
        set t90 [crossing $slice [expr {$old + 0.9 * ($new - $old)}] $direction $t10]
        if {$t90 eq ""} {
            error "[describe $window]: the output never reaches 90%"
        }
        lappend result [item $window [expr {($t90 - $t10) * 1e9}]]
    }
    return $result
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

# Charge from a higher rail into a lower one over the symbol, in pC
proc measure::cross_charge {data cell} {
    variable rails
    set times [column $data time]
    foreach rail $rails {
        lappend currents [column $data ${cell}_i$rail]
    }
    set result {}
    foreach window [transitions $data $cell] {
        set start [dict get $window start]
        set end [dict get $window end]
        set slices {}
        foreach current $currents {
            lassign [slice $times $current $start $end] stamps points
            lappend slices $points
        }

        # plain trapezoid unless a current reverses or a sink meets its sources
        set charge 0.0
        set t0 ""
        foreach t1 $stamps i06 [lindex $slices 0] i10 [lindex $slices 1] \
                i14 [lindex $slices 2] i18 [lindex $slices 3] {
            set above 0.0
            set value 0.0
            set signs ""
            foreach current [list $i18 $i14 $i10 $i06] {
                set sink [expr {$current < 0 ? -$current : 0.0}]
                append signs [expr {$current < 0}] [expr {$sink < $above}]
                set value [expr {$value + min($sink, $above)}]
                set above [expr {$above + ($current > 0 ? $current : 0.0)}]
            }
            set second [list $i06 $i10 $i14 $i18]
            if {$t0 ne ""} {
                if {$signs eq $previous} {
                    set charge [expr {$charge + 0.5 * ($value + $before) * ($t1 - $t0)}]
                } else {
                    set charge [expr {$charge + [segment_charge $t0 $t1 $first $second]}]
                }
            }
            set t0 $t1
            set first $second
            set before $value
            set previous $signs
        }
        lappend result [item $window [expr {$charge * 1e12}]]
    }
    return $result
}

# t_on(new) - t_off(old) at 1 mA, in ps; negative is overlap
proc measure::dead_time {data cell} {
    variable rails
    variable conducting
    set times [column $data time]
    set result {}
    foreach window [transitions $data $cell] {
        set start [dict get $window start]
        set end [dict get $window end]
        set old [column $data ${cell}_i[lindex $rails [dict get $window old]]]
        set new [column $data ${cell}_i[lindex $rails [dict get $window level]]]
        set off [band [slice $times $old $start $end] $conducting enter]
        if {$off eq ""} {
            error "[describe $window]: the old rail current never falls below 1 mA"
        }
        set on [band [slice $times $new $start $end] $conducting leave]
        if {$on eq ""} {
            error "[describe $window]: the new rail current never rises above 1 mA"
        }
        lappend result [item $window [expr {($on - $off) * 1e12}]]
    }
    return $result
}

# Dip of pa below the lower of the two ideal levels, in % of that level
proc measure::droop {data cell} {
    variable rails
    set times [column $data time]
    set output [column $data pa_$cell]
    set result {}
    foreach window [transitions $data $cell] {
        set start [dict get $window start]
        set end [dict get $window end]
        set lower [expr {min([dict get $window old], [dict get $window level])}]
        set level [at $times [column $data r[lindex $rails $lower]] $start]
        set lowest [::tcl::mathfunc::min {*}[lindex [slice $times $output $start $end] 1]]
        set dip [expr {max(0.0, $level - $lowest)}]
        lappend result [item $window [expr {100.0 * $dip / $level}]]
    }
    return $result
}

# Make edge minus guard release of the new switch, in ps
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
        set make [crossing [slice $times [column $data ${cell}_m$rail] $start $end] $half rise]
        if {$make eq ""} {
            error "[describe $window]: no make edge on ${cell}_m$rail"
        }

        # the guard may already be released at the edge
        set guard [slice $times [column $data ${cell}_g$rail] $start $end]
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
                error "[describe $window]: ${cell}_g$rail never releases"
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
