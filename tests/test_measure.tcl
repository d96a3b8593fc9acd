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

check::case measure_cross_charge {
    set data [measure::read [file join $work switching.dat]]

    # overlaps worked out by hand from the PWL currents, in pC (1 mA for 1 ns)
    expect_list "cell a charge" [values [measure::cross_charge $data a]] {0 2.70 0.6667 0.075} 0.002
    expect_list "cell b charge" [values [measure::cross_charge $data b]] {0 0.25 0} 0.002
}

check::case measure_cross_charge_direction {
    # 0 -> 3 at 15 ns, then three current patterns with 0.1 ns ramps:
    # 16-17 ns rails 18 and 14 source 15 mA into a 12 mA sink on rail 06, which counts 12 mA,
    # 19-20 ns rail 06 sources into rail 18, which is upward and counts nothing,
    # 22-23 ns rails 18 and 14 source 5 mA into an 8 mA sink on rail 10, which counts 5 mA
    set file [file join $work direction.dat]
    write_pwl $file [dict create \
        clk {0 0 4.99 0 5.01 1.8 9.99 1.8 10.01 0 14.99 0 15.01 1.8 19.99 1.8 20.01 0 24.99 0 25.01 1.8 26 1.8} \
        vdrv {0 1.8 26 1.8} \
        a_w1 {0 0 9.99 0 10.01 1.8} \
        a_w0 {0 0 9.99 0 10.01 1.8} \
        a_i18 {0 0 15.9 0 16 0.010 17 0.010 17.1 0 18.9 0 19 -0.010 20 -0.010 20.1 0 21.9 0 22 0.002 23 0.002 23.1 0} \
        a_i14 {0 0 15.9 0 16 0.005 17 0.005 17.1 0 21.9 0 22 0.003 23 0.003 23.1 0} \
        a_i10 {0 0 21.9 0 22 -0.008 23 -0.008 23.1 0} \
        a_i06 {0 0 15.9 0 16 -0.012 17 -0.012 17.1 0 18.9 0 19 0.012 20 0.012 20.1 0}]
    set data [measure::read $file]
    expect_list "downward charge" [values [measure::cross_charge $data a]] [expr {12 * 1.1 + 5 * 1.1}] 0.002
}

check::case measure_dead_time {
    set data [measure::read [file join $work switching.dat]]

    # positive is a gap, negative an overlap
    expect_list "cell a dead time" [values [measure::dead_time $data a]] {70 -283.333 -60.833 -33.333} 0.5
    expect_list "cell b dead time" [values [measure::dead_time $data b]] {115 -80 215} 0.5
}

check::case measure_droop {
    set data [measure::read [file join $work switching.dat]]
    expect_list "cell a droop" [values [measure::droop $data a]] {0 10 0 5} 0.01
    expect_list "cell b droop" [values [measure::droop $data b]] {0 5 2} 0.01
}

check::case measure_guard_margin {
    set data [measure::read [file join $work switching.dat]]

    # a 3->0: guard released before the edge, so from the window start
    # a 0->2: guard pulses, so from its second release
    # a 2->1: guard released after the make edge, so negative
    expect_list "cell a guard margin" [values [measure::guard_margin $data a]] {40 250 60 -30} 0.5
    expect_list "cell b guard margin" [values [measure::guard_margin $data b]] {100 25 80} 0.5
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
    set log [post $work]
    set lines [split [string trim $log] \n]
    set names [lmap line [lrange $lines 0 7] {lindex $line 0}]
    set expected {level_error_mv rise_ns fall_ns cross_charge_pc dead_time_ps dead_time_max_ps droop_pct guard_margin_ps}
    check::true {$names eq $expected} "figure lines $names, expected $expected"

    # each worst comes from a different cell and place in the sequence
    set figures [check::figures $log]
    check::near level_error_mv [dict get $figures level_error_mv] 40 0.05
    check::near rise_ns [dict get $figures rise_ns] 1.2 0.002
    check::near fall_ns [dict get $figures fall_ns] [expr {0.8 * 1.15 / 0.62}] 0.002
    check::near cross_charge_pc [dict get $figures cross_charge_pc] 2.70 0.002
    check::near dead_time_ps [dict get $figures dead_time_ps] -283.33 0.5
    check::near dead_time_max_ps [dict get $figures dead_time_max_ps] 215 0.5
    check::near droop_pct [dict get $figures droop_pct] 10 0.01
    check::near guard_margin_ps [dict get $figures guard_margin_ps] -30 0.5

    set details [lrange $lines 8 end]
    check::true {[llength $details] == 7} "[llength $details] detail lines, expected 7"
    foreach line $details {
        check::true {[string first = $line] < 0} "a detail line holds '=': $line"
    }
    check::true {[string match "a 3->0 *dead -283.3 ps*charge 2.7000 pC" [lindex $details 1]]} \
        "detail line out of place: [lindex $details 1]"
}

check::case measure_post_cells_swapped {
    # cell b first: the worst values now come from the other cell
    set folder [file join $work swapped]
    rewrite_header [file join $work switching.dat] [file join $folder switching.dat] {
        if {[regexp {^(a|b)_(.*)$} $name -> cell rest]} {
            return [expr {$cell eq "a" ? "b" : "a"}]_$rest
        }
        if {[regexp {^pa_(a|b)$} $name -> cell]} {
            return pa_[expr {$cell eq "a" ? "b" : "a"}]
        }
        return $name
    }
    set figures [check::figures [post $folder]]
    check::near level_error_mv [dict get $figures level_error_mv] 40 0.05
    check::near rise_ns [dict get $figures rise_ns] 1.2 0.002
    check::near fall_ns [dict get $figures fall_ns] [expr {0.8 * 1.15 / 0.62}] 0.002
    check::near cross_charge_pc [dict get $figures cross_charge_pc] 2.70 0.002
    check::near dead_time_ps [dict get $figures dead_time_ps] -283.33 0.5
    check::near dead_time_max_ps [dict get $figures dead_time_max_ps] 215 0.5
    check::near droop_pct [dict get $figures droop_pct] 10 0.01
    check::near guard_margin_ps [dict get $figures guard_margin_ps] -30 0.5
}

check::case measure_post_missing_input {
    set folder [file join $work nothing]
    file mkdir $folder
    check::fails "the post script without a waveform" {post $folder} "switching.dat is missing"

    set folder [file join $work renamed]
    rewrite_header [file join $work switching.dat] [file join $folder switching.dat] {
        return [expr {$name eq "b_g06" ? "b_gxx" : $name}]
    }
    check::fails "the post script without b_g06" {post $folder} "no column 'b_g06'"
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
