# Waveform measurements of the benches against known PWL answers
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches measure.tcl]
source [file join [file dirname [info script]] .. benches skew.tcl]

set work [check::workdir measure]
set cases [file join [file dirname [info script]] cases]

# Values of a list of measurement items
proc values {items} {
    return [lmap item $items {dict get $item value}]
}

proc expect_list {what got expected tolerance} {
    if {[llength $got] != [llength $expected]} {
        error "$what has [llength $got] values ($got), expected [llength $expected] ($expected)"
    }
    foreach value $got target $expected {
        check::near $what $value $target $tolerance
    }
}

# Text file of the wrdata form, each column given as PWL breakpoints in ns
proc write_pwl {file columns} {
    set stamps {}
    dict for {name points} $columns {
        foreach {t v} $points {
            lappend stamps $t
        }
    }
    set stamps [lsort -real -unique $stamps]
    set lines [list "time [dict keys $columns]"]
    foreach t $stamps {
        set row [format %.7e [expr {$t * 1e-9}]]
        dict for {name points} $columns {
            set times {}
            set levels {}
            foreach {time level} $points {
                lappend times $time
                lappend levels $level
            }
            if {$t >= [lindex $times end]} {
                set value [lindex $levels end]
            } else {
                set value [measure::at $times $levels $t]
            }
            append row " " [format %.7e $value]
        }
        lappend lines $row
    }
    write_text $file [join $lines \n]\n
}

proc write_text {file text} {
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
}

proc read_text {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# Run the post script on one folder; a failure returns its message
proc post {folder} {
    return [exec env SIGNOFF_DIR=$folder tclsh benches/switching_post.tcl]
}

# Copy of a waveform file with its header changed
proc rewrite_header {from to script} {
    set lines [split [read_text $from] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set names [lmap name $names {apply [list name $script] $name}]
    file mkdir [file dirname $to]
    write_text $to [join [lreplace $lines 0 0 " [join $names {  }]"] \n]
}

check::case measure_decks {
    foreach deck {measure_switching measure_skew measure_wake} {
        file copy -force [file join $cases $deck.spice] $work
        check::ngspice [file join $work $deck.spice]
    }
}

check::case measure_read_columns {
    set data [measure::read [file join $work switching.dat]]
    check::true {[llength [dict keys $data]] == 37} "[llength [dict keys $data]] columns, expected 37"
    check::true {[lindex [dict keys $data] 0] eq "time" && [lindex [dict keys $data] end] eq "b_m06"} \
        "columns out of order: [dict keys $data]"
    set times [dict get $data time]
    check::near "pa_a at 16.2 ns" [measure::at $times [dict get $data pa_a] 16.2e-9] 1.78 1e-6
    check::near "a_i06 at 25.5 ns" [measure::at $times [dict get $data a_i06] 25.5e-9] -0.03 1e-9
}

check::case measure_read_missing_file {
    check::fails "reading a missing file" {measure::read [file join $work none.dat]} "is missing"
}

check::case measure_read_empty_file {
    write_text [file join $work empty.dat] "\n\n"
    check::fails "reading an empty file" {measure::read [file join $work empty.dat]} "is empty"
}

check::case measure_read_missing_column {
    write_text [file join $work short.dat] "time pa_a\n0 0.6\n1e-9 0.7\n"
    check::fails "asking for a column the header lacks" \
        {measure::read [file join $work short.dat] {time pa_a pa_b}} "no column 'pa_b'"
    set data [measure::read [file join $work short.dat]]
    check::fails "taking a column the file lacks" {measure::column $data r18} "no column 'r18'"
}

check::case measure_read_garbled_row {
    write_text [file join $work garbled.dat] "time pa_a\n0 0.6\n1e-9 0.7x\n2e-9 0.7\n"
    check::fails "a row with text" {measure::read [file join $work garbled.dat]} "line 3: not a row of numbers"
    write_text [file join $work dots.dat] "time pa_a\n0 0.6\n1e-9 0.7.1\n"
    check::fails "a number with two points" {measure::read [file join $work dots.dat]} "'0.7.1' is not a number"
    write_text [file join $work nan.dat] "time pa_a\n0 0.6\n1e-9 nan\n"
    check::fails "a nan" {measure::read [file join $work nan.dat]} "line 3: not a row of numbers"
}

check::case measure_read_short_row {
    write_text [file join $work row.dat] "time pa_a pa_b\n0 0.6 0.6\n1e-9 0.7\n"
    check::fails "a short row" {measure::read [file join $work row.dat]} "line 3: 2 values, expected 3"
    write_text [file join $work single.dat] "time pa_a\n0 0.6\n"
    check::fails "a single row" {measure::read [file join $work single.dat]} "1 rows of data"
}

check::case measure_read_time_order {
    write_text [file join $work order.dat] "time pa_a\n0 0.6\n2e-9 0.7\n2e-9 0.8\n"
    check::fails "a repeated time" {measure::read [file join $work order.dat]} "line 4: time 2e-9 does not increase"
    write_text [file join $work back.dat] "time pa_a\n0 0.6\n2e-9 0.7\n1e-9 0.8\n"
    check::fails "a time going back" {measure::read [file join $work back.dat]} "does not increase"
}

check::case measure_symbols {
    set data [measure::read [file join $work switching.dat]]

    # the edge at 55 ns is seen, but its symbol is cut off by the end of the data
    foreach cell {a b} levels {{0 3 0 2 1 1} {0 3 3 0 1 2}} {
        set symbols [measure::symbols $data $cell]
        set got [lmap symbol $symbols {lindex $symbol 1}]
        check::true {$got eq $levels} "cell $cell levels $got, expected $levels"
        expect_list "cell $cell edges" [lmap symbol $symbols {expr {[lindex $symbol 0] * 1e9}}] \
            {5 15 25 35 45 55} 1e-3
        check::true {[llength [measure::windows $data $cell]] == 5} "cell $cell: the cut-off symbol was kept"
    }
}

check::case measure_level_error {
    set data [measure::read [file join $work switching.dat]]
    expect_list "cell a level error" [values [measure::level_error $data a]] {0 20 30 0 0} 0.05
    expect_list "cell b level error" [values [measure::level_error $data b]] {0 0 0 0 40} 0.05
}

check::case measure_rise_fall {
    set data [measure::read [file join $work switching.dat]]

    # cell a falls 1.78 V to 0.54 V in 2 ns and settles at 0.63 V; cell b falls 1.8 V to 0.57 V in 1 ns
    set fall_a [expr {0.8 * (1.78 - 0.63) / (1.24 / 2.0)}]
    set fall_b [expr {0.8 * 1.2 / 1.23}]
    set times_a [measure::transition_time $data a]
    set times_b [measure::transition_time $data b]
    expect_list "cell a rise" [values [measure::select $times_a 0 3]] {0.8} 0.002
    expect_list "cell a fall" [values [measure::select $times_a 3 0]] [list $fall_a] 0.002
    expect_list "cell b rise" [values [measure::select $times_b 0 3]] {1.2} 0.002
    expect_list "cell b fall" [values [measure::select $times_b 3 0]] [list $fall_b] 0.002
    expect_list "cell a 0->2 and 2->1" [values [lrange $times_a 2 3]] [list 0.4 [expr {0.32 / 0.9}]] 0.002
}

# Full switching waveforms of both cells, levels 0 3 0 2 0 on edges at 5, 15, 25, 35 and
# 45 ns. Cell b's output edges are cell a's moved by the delays in shifts (ps, one for
# each of 0->3, 3->0, 0->2, 2->0). Replica thresholds are constant: pfet 1.35, 0.95 and
# 0.55 V at the 1.8, 1.4 and 1.0 V rails, lvt 1.45 and 1.05 V at 1.0 and 0.6 V, nfet
# 1.15 V at 0.6 V. Currents are in A.
proc switching_case {file {shifts {0 0 0 0}}} {
    set columns [dict create \
        clk {0 0 4.99 0 5.01 1.8 9.99 1.8 10.01 0 14.99 0 15.01 1.8 19.99 1.8 20.01 0 24.99 0 25.01 1.8
             29.99 1.8 30.01 0 34.99 0 35.01 1.8 39.99 1.8 40.01 0 44.99 0 45.01 1.8 49.99 1.8 50.01 0 55 0} \
        vdrv {0 1.8 55 1.8} \
        r18 {0 1.8 55 1.8} r14 {0 1.4 55 1.4} r10 {0 1.0 55 1.0} r06 {0 0.6 55 0.6}]
    lassign $shifts up down step back
    foreach cell {a b} {
        set move [expr {$cell eq "a" ? {0 0 0 0} : [lmap shift $shifts {expr {$shift / 1000.0}}]}]
        lassign $move m03 m30 m02 m20

        # words 0 3 0 2 0, loaded on the edges at 15, 25, 35 and 45 ns
        dict set columns pa_$cell [list 0 0.6 [expr {15.6 + $m03}] 0.6 [expr {15.8 + $m03}] 0.3 \
            [expr {16.8 + $m03}] 1.8 [expr {25.4 + $m30}] 1.8 [expr {26.4 + $m30}] 0.6 \
            [expr {35.4 + $m02}] 0.6 [expr {35.9 + $m02}] 1.4 [expr {45.4 + $m20}] 1.4 \
            [expr {46.2 + $m20}] 0.6 55 0.6]
        dict set columns ${cell}_w1 {0 0 9.99 0 10.01 1.8 19.99 1.8 20.01 0 29.99 0 30.01 1.8 39.99 1.8 40.01 0}
        dict set columns ${cell}_w0 {0 0 9.99 0 10.01 1.8 19.99 1.8 20.01 0}

        # 0->3: n06 off at 15.1722 ns, p18 on at 15.25 ns
        # 3->0: n06 on at 25.3278 ns, p18 off at 25.45 ns, both conducting for 122.2 ps
        # 0->2: n06 off at 35.1722 ns, p14 on at 35.2944 ns
        # 2->0: p14 off at 45.1056 ns, n06 on at 45.2278 ns
        dict set columns ${cell}_g06 {0 1.8 15.1 1.8 15.3 0 25.2 0 25.4 1.8 35.1 1.8 35.3 0 45.1 0 45.3 1.8}
        dict set columns ${cell}_g18 {0 1.8 15.2 1.8 15.4 0 25.3 0 25.5 1.8}
        dict set columns ${cell}_g14 {0 1.8 35.2 1.8 35.4 0 45.0 0 45.2 1.8}
        dict set columns ${cell}_g10p {0 1.8 55 1.8}
        dict set columns ${cell}_g10n {0 0 55 0}
        foreach {name value} {tp18 1.35 tp14 0.95 tp10 0.55 tl10 1.45 tl06 1.05 tn06 1.15} {
            dict set columns ${cell}_$name [list 0 $value 55 $value]
        }

        # p18 sources 20 mA from 25.0 to 25.5 ns and n06 sinks 10 mA from 25.2 to 25.6 ns,
        # so 10 mA flows across for 122.2 ps (1.222 pC). The p14 rail takes 5 mA of gate
        # charge from 25.2 to 25.4 ns with its switch off, which must not count.
        dict set columns ${cell}_i18 {0 0 24.999 0 25.0 0.020 25.5 0.020 25.501 0}
        dict set columns ${cell}_i14 {0 0 25.199 0 25.2 -0.005 25.4 -0.005 25.401 0}
        dict set columns ${cell}_i10 {0 0 55 0}
        dict set columns ${cell}_i06 {0 0.012 15.2 0.012 15.3 0 25.199 0 25.2 -0.010 25.6 -0.010 25.601 0.012}

        # guard releases and make nodes: 0->3 released 50 ps before the make, 3->0 50 ps
        # after it, 0->2 and 2->0 released before the edge
        dict set columns ${cell}_r18 {0 0 15.09 0 15.11 1.8 24.99 1.8 25.01 0}
        dict set columns ${cell}_m18 {0 0 15.14 0 15.16 1.8 25.19 1.8 25.21 0}
        dict set columns ${cell}_r06 {0 0 25.19 0 25.21 1.8 55 1.8}
        dict set columns ${cell}_m06 {0 1.8 15.04 1.8 15.06 0 25.14 0 25.16 1.8 35.04 1.8 35.06 0 45.24 0 45.26 1.8}
        dict set columns ${cell}_r14 {0 1.8 55 1.8}
        dict set columns ${cell}_m14 {0 0 35.19 0 35.21 1.8 45.09 1.8 45.11 0}
        dict set columns ${cell}_r10 {0 0 55 0}
        dict set columns ${cell}_m10p {0 0 55 0}
        dict set columns ${cell}_m10n {0 0 55 0}
    }
    file mkdir [file dirname $file]
    write_pwl $file $columns
}

check::case measure_cross_charge {
    switching_case [file join $work post switching.dat]
    set data [measure::read [file join $work post switching.dat]]
    expect_list "cell a charge" [values [measure::cross_charge $data a]] {0 1.2222 0 0} 0.002
}

check::case measure_cross_charge_gated {
    # with every gate held on, the p14 rail's 5 mA and n06's sink would count from 25.2 ns
    # until p18 stops at 25.5 ns: 15 mA for 0.2 ns and 10 mA for 0.1 ns, plus 17.5 fC
    # from the 1 ps ramps
    set file [file join $work post switching.dat]
    set data [measure::read $file]
    foreach name {g18 g14} {
        dict set data a_$name [lrepeat [llength [dict get $data time]] 0.0]
    }
    dict set data a_g06 [lrepeat [llength [dict get $data time]] 1.8]
    set charge [lindex [values [measure::cross_charge $data a]] 1]
    check::near "ungated charge" $charge [expr {(0.015 * 0.2 + 0.010 * 0.1) * 1e3 + 0.0175}] 0.002
}

check::case measure_cross_charge_direction {
    # 0 -> 3 at 15 ns, every switch held on, then three current patterns with 0.1 ns ramps:
    # 16-17 ns rails 18 and 14 source 15 mA into a 12 mA sink on rail 06, which counts 12 mA,
    # 19-20 ns rail 06 sources into rail 18, which is upward and counts nothing,
    # 22-23 ns rails 18 and 14 source 5 mA into an 8 mA sink on rail 10, which counts 5 mA
    set file [file join $work direction.dat]
    set columns [dict create \
        clk {0 0 4.99 0 5.01 1.8 9.99 1.8 10.01 0 14.99 0 15.01 1.8 19.99 1.8 20.01 0 24.99 0 25.01 1.8 26 1.8} \
        vdrv {0 1.8 26 1.8} pa_a {0 1.0 26 1.0} \
        r18 {0 1.8 26 1.8} r14 {0 1.4 26 1.4} r10 {0 1.0 26 1.0} r06 {0 0.6 26 0.6} \
        a_w1 {0 0 9.99 0 10.01 1.8} \
        a_w0 {0 0 9.99 0 10.01 1.8} \
        a_i18 {0 0 15.9 0 16 0.010 17 0.010 17.1 0 18.9 0 19 -0.010 20 -0.010 20.1 0 21.9 0 22 0.002 23 0.002 23.1 0} \
        a_i14 {0 0 15.9 0 16 0.005 17 0.005 17.1 0 21.9 0 22 0.003 23 0.003 23.1 0} \
        a_i10 {0 0 21.9 0 22 -0.008 23 -0.008 23.1 0} \
        a_i06 {0 0 15.9 0 16 -0.012 17 -0.012 17.1 0 18.9 0 19 0.012 20 0.012 20.1 0}]
    foreach name {g18 g14 g10p} {
        dict set columns a_$name {0 0 26 0}
    }
    foreach name {g10n g06} {
        dict set columns a_$name {0 1.8 26 1.8}
    }
    foreach {name value} {tp18 1.35 tp14 0.95 tp10 0.55 tl10 1.45 tl06 1.05 tn06 1.15} {
        dict set columns a_$name [list 0 $value 26 $value]
    }
    write_pwl $file $columns
    set data [measure::read $file]
    expect_list "downward charge" [values [measure::cross_charge $data a]] [expr {12 * 1.1 + 5 * 1.1}] 0.002
}

check::case measure_dead_time {
    set data [measure::read [file join $work post switching.dat]]
    expect_list "cell a dead time" [values [measure::dead_time $data a]] {77.78 -122.22 122.22 122.22} 0.05
}

check::case measure_dead_time_swapped {
    # p18 falls before n06 on 0->3, so the same edges now overlap; the data ends at 26 ns
    # to keep 0->3 alone
    set data [measure::between [measure::read [file join $work post switching.dat]] 0 26e-9]
    set g06 [dict get $data a_g06]
    dict set data a_g06 [dict get $data a_g18]
    dict set data a_g18 $g06
    set dead [lindex [values [measure::dead_time $data a]] 0]
    check::near "swapped 0->3 dead time" $dead [expr {(15.1 + 0.45 / 9 - (15.2 + 0.65 / 9)) * 1e3}] 0.05
}

check::case measure_dead_time_output_source {
    # 0->1 with the output at 0.6 V: the lvt half of tg10 conducts from the output side,
    # so its threshold is the 0.6 V replica's 1.05 V and not the 1.45 V of its own rail
    set file [file join $work source.dat]
    set columns [dict create \
        clk {0 0 4.99 0 5.01 1.8 9.99 1.8 10.01 0 14.99 0 15.01 1.8 19.99 1.8 20.01 0 24.99 0 25.01 1.8 26 1.8} \
        vdrv {0 1.8 26 1.8} pa_a {0 0.6 16 0.6 16.5 1.0 26 1.0} \
        r18 {0 1.8 26 1.8} r14 {0 1.4 26 1.4} r10 {0 1.0 26 1.0} r06 {0 0.6 26 0.6} \
        a_w1 {0 0 26 0} a_w0 {0 0 9.99 0 10.01 1.8} \
        a_g18 {0 1.8 26 1.8} a_g14 {0 1.8 26 1.8} a_g10p {0 1.8 26 1.8} \
        a_g10n {0 0 15.2 0 15.38 1.8} a_g06 {0 1.8 15.1 1.8 15.28 0}]
    foreach {name value} {tp18 1.35 tp14 0.95 tp10 0.55 tl10 1.45 tl06 1.05 tn06 1.15} {
        dict set columns a_$name [list 0 $value 26 $value]
    }
    write_pwl $file $columns
    set data [measure::read $file]
    expect_list "0->1 dead time" [values [measure::dead_time $data a]] [expr {(15.2 + 0.105 - 15.1 - 0.065) * 1e3}] 0.05
}

check::case measure_dead_time_missing_edge {
    set data [measure::read [file join $work post switching.dat]]
    dict set data a_g18 [lrepeat [llength [dict get $data time]] 1.8]
    check::fails "a switch that never turns on" {measure::dead_time $data a} "never turns on"
}

check::case measure_rise_dip {
    # 0->3 dips from 0.6 to 0.3 V before rising to 1.8 V: the edge starts where the output
    # leaves 0.48 V (15.68 ns) and ends at 1.68 V (16.72 ns)
    set data [measure::read [file join $work post switching.dat]]
    set rise [measure::select [measure::transition_time $data a] 0 3]
    expect_list "rise with a dip" [values $rise] {1.04} 0.002
}

check::case measure_droop {
    # 0->3 dips 0.3 V on a 1.2 V step; 0->2 has none; down-steps give no value
    set data [measure::read [file join $work post switching.dat]]
    expect_list "cell a droop" [values [measure::droop $data a]] {25 0} 0.01
}

check::case measure_guard_margin {
    set data [measure::read [file join $work post switching.dat]]

    # 0->3 released 50 ps before its make, 3->0 50 ps after, 0->2 released since the start,
    # 2->0 released at 25.2 ns, long before its make at 45.25 ns
    expect_list "cell a guard margin" [values [measure::guard_margin $data a]] {50 -50 200 250} 0.5
}

check::case measure_spread {
    # skews 10, 20, 30 and -5 ps: the 0<->3 mean is 15, the worst is 2->0 at 20 ps
    switching_case [file join $work spread switching.dat] {10 20 30 -5}
    set data [measure::read [file join $work spread switching.dat]]
    set result [measure::spread [measure::delay $data a] [measure::delay $data b]]
    check::near "spread" [dict get $result value] 20 0.05
    check::near "0<->3 mean" [dict get $result mean] 15 0.05
    set swapped [measure::spread [measure::delay $data b] [measure::delay $data a]]
    check::near "spread with the cells swapped" [dict get $swapped value] 20 0.05
    check::near "mean with the cells swapped" [dict get $swapped mean] -15 0.05
    expect_list "cell a delays" [values [measure::delay $data a]] {1400 900 650 800} 0.05
}

check::case measure_spread_failures {
    set data [measure::read [file join $work spread switching.dat]]
    set delays [measure::delay $data a]
    check::fails "a transition missing in one cell" {measure::spread $delays [lrange $delays 0 end-1]} \
        "do not run the same"
    check::fails "no 3->0 transition" {measure::spread [lreplace $delays 1 1] [lreplace $delays 1 1]} \
        "no 3->0 transition"
}

check::case measure_worst_both_orders {
    set make {apply {{numbers} {lmap number $numbers {dict create value $number}}}}
    check::near "largest first" [dict get [measure::worst [{*}$make {5 1 3}] max] value] 5 0
    check::near "largest last" [dict get [measure::worst [{*}$make {3 1 5}] max] value] 5 0
    check::near "smallest first" [dict get [measure::worst [{*}$make {-2 1 3}] min] value] -2 0
    check::near "smallest last" [dict get [measure::worst [{*}$make {3 1 -2}] min] value] -2 0
    check::fails "a worst of nothing" {measure::worst {} max} "no values"
}

check::case measure_post_figures {
    switching_case [file join $work figures switching.dat] {10 20 30 -5}
    set log [post [file join $work figures]]
    set lines [split [string trim $log] \n]
    set names [lmap line [lrange $lines 0 9] {lindex $line 0}]
    set expected "level_error_mv rise_ns fall_ns cross_charge_pc dead_time_ps dead_time_max_ps"
    append expected " dead_time_down_ps droop_pct guard_margin_ps spread_ps"
    check::true {$names eq $expected} "figure lines $names, expected $expected"
    set figures [check::figures $log]
    check::near rise_ns [dict get $figures rise_ns] 1.04 0.002
    check::near fall_ns [dict get $figures fall_ns] 0.8 0.002
    check::near cross_charge_pc [dict get $figures cross_charge_pc] 1.2222 0.002
    check::near dead_time_ps [dict get $figures dead_time_ps] 77.78 0.05
    check::near dead_time_max_ps [dict get $figures dead_time_max_ps] 122.22 0.05
    check::near dead_time_down_ps [dict get $figures dead_time_down_ps] -122.22 0.05
    check::near droop_pct [dict get $figures droop_pct] 25 0.01
    check::near guard_margin_ps [dict get $figures guard_margin_ps] -50 0.5
    check::near spread_ps [dict get $figures spread_ps] 20 0.05

    set details [lrange $lines 10 end]
    check::true {[llength $details] == 12} "[llength $details] detail lines, expected 12"
    check::true {[string match "a 3->0 *dead -122.2 ps  droop -*charge 1.2222 pC" [lindex $details 1]]} \
        "detail line out of place: [lindex $details 1]"
}

check::case measure_post_cells_swapped {
    # cell b first: the spread keeps its size, every other worst is the same in both cells
    set folder [file join $work swapped]
    rewrite_header [file join $work figures switching.dat] [file join $folder switching.dat] {
        if {[regexp {^(a|b)_(.*)$} $name -> cell rest]} {
            return [expr {$cell eq "a" ? "b" : "a"}]_$rest
        }
        if {[regexp {^pa_(a|b)$} $name -> cell]} {
            return pa_[expr {$cell eq "a" ? "b" : "a"}]
        }
        return $name
    }
    set figures [check::figures [post $folder]]
    check::near rise_ns [dict get $figures rise_ns] 1.04 0.002
    check::near spread_ps [dict get $figures spread_ps] 20 0.05
    check::near cross_charge_pc [dict get $figures cross_charge_pc] 1.2222 0.002
}

check::case measure_post_missing_input {
    set folder [file join $work nothing]
    file mkdir $folder
    check::fails "the post script without a waveform" {post $folder} "switching.dat is missing"

    set folder [file join $work renamed]
    rewrite_header [file join $work figures switching.dat] [file join $folder switching.dat] {
        return [expr {$name eq "b_tl06" ? "b_tlxx" : $name}]
    }
    check::fails "the post script without b_tl06" {post $folder} "no column 'b_tl06'"

    set folder [file join $work garbled]
    file mkdir $folder
    set lines [split [read_text [file join $work figures switching.dat]] \n]
    lset lines 40 [string map {e-01 e-0x} [lindex $lines 40]]
    write_text [file join $folder switching.dat] [join $lines \n]
    check::fails "the post script on a garbled row" {post $folder} "not a row of numbers"
}

check::case measure_skew {
    set data [measure::read [file join $work skew.dat]]
    set result [skew::offsets $data]
    expect_list "skew b - a" [dict get $result skews] {20 -5 10 -35} 0.5
    check::near "largest skew" [dict get $result worst] 35 0.5
}

check::case measure_skew_swapped {
    set file [file join $work swapped skew.dat]
    rewrite_header [file join $work skew.dat] $file {
        return [string map {pa_a pa_b pa_b pa_a} $name]
    }
    set result [skew::offsets [measure::read $file]]
    expect_list "skew with the outputs swapped" [dict get $result skews] {-20 5 -10 35} 0.5
    check::near "largest skew" [dict get $result worst] 35 0.5
}

check::case measure_skew_other_levels {
    set file [file join $work other skew.dat]
    rewrite_header [file join $work skew.dat] $file {
        return [string map {b_w1 b_w0 b_w0 b_w1} $name]
    }
    check::fails "cells on different levels" {skew::offsets [measure::read $file]} "different levels"
}

check::case measure_wake {
    set data [measure::read [file join $work wake.dat]]
    check::near "wake against a column" [measure::wake $data en pa r10] 3.25 0.002
    check::near "wake against a number" [measure::wake $data en pa 1.0] 3.25 0.002
    check::near "wake within 4%" [measure::wake $data en pa 1.0 0.04] [expr {4 + 0.06 / 0.13 - 2}] 0.002
}

check::case measure_wake_failures {
    set data [measure::read [file join $work wake.dat]]
    check::fails "an output that never settles" {measure::wake $data en late 1.0} "never settles"
    check::fails "an enable that never rises" {measure::wake $data idle pa 1.0} "never rises"
    check::fails "a missing enable column" {measure::wake $data enable pa 1.0} "no column 'enable'"
}

check::summary
