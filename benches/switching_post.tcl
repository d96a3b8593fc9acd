#!/usr/bin/env tclsh
# Figures of the switching bench from its waveform file

source [file join [file dirname [info script]] measure.tcl]

proc report {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set columns {time clk vdrv pa_a pa_b r18 r14 r10 r06}
    foreach cell {a b} {
        lappend columns ${cell}_w1 ${cell}_w0
        foreach name {i18 i14 i10 i06 g18 g14 g10p g10n g06 tp18 tp14 tp10 tl10 tl06 tn06
                      r18 r14 r10 r06 m18 m14 m10p m10n m06} {
            lappend columns ${cell}_$name
        }
    }
    set data [measure::read [file join $env(SIGNOFF_DIR) switching.dat] $columns]

    set names {level_error transition_time cross_charge dead_time droop guard_margin delay}
    foreach name $names {
        set all($name) {}
    }
    foreach cell {a b} {
        foreach name $names {
            set values($cell,$name) [measure::$name $data $cell]
            lappend all($name) {*}$values($cell,$name)
        }
    }

    # the rise and fall figures need a 0->3 and a 3->0 transition
    set rises [measure::select $all(transition_time) 0 3]
    set falls [measure::select $all(transition_time) 3 0]
    if {[llength $rises] == 0} {
        error "no 0->3 transition in [file join $env(SIGNOFF_DIR) switching.dat]"
    }
    if {[llength $falls] == 0} {
        error "no 3->0 transition in [file join $env(SIGNOFF_DIR) switching.dat]"
    }

    # dead time is budgeted on up-steps; down-steps are printed beside it
    set up {}
    set down {}
    foreach item $all(dead_time) {
        if {[dict get $item to] > [dict get $item from]} {
            lappend up $item
        } else {
            lappend down $item
        }
    }
    set spread [measure::spread $values(a,delay) $values(b,delay)]

    set figures [list \
        level_error_mv %.2f [measure::worst $all(level_error) max] \
        rise_ns %.4f [measure::worst $rises max] \
        fall_ns %.4f [measure::worst $falls max] \
        cross_charge_pc %.4f [measure::worst $all(cross_charge) max] \
        dead_time_ps %.2f [measure::worst $up min] \
        dead_time_max_ps %.2f [measure::worst $up max] \
        dead_time_down_ps %.2f [measure::worst $down min] \
        droop_pct %.3f [measure::worst $all(droop) max] \
        guard_margin_ps %.2f [measure::worst $all(guard_margin) min] \
        spread_ps %.2f $spread]
    foreach {name form item} $figures {
        puts "$name = [format $form [dict get $item value]]"
    }

    # detail per cell and transition
    foreach cell {a b} {
        set offsets {}
        foreach item $values($cell,level_error) {
            dict set offsets [dict get $item edge] [dict get $item value]
        }
        set droops {}
        foreach item $values($cell,droop) {
            dict set droops [dict get $item edge] [format "%.1f %%" [dict get $item value]]
        }
        foreach time $values($cell,transition_time) charge $values($cell,cross_charge) \
                dead $values($cell,dead_time) margin $values($cell,guard_margin) \
                delay $values($cell,delay) {
            set edge [dict get $time edge]
            set droop [expr {[dict exists $droops $edge] ? [dict get $droops $edge] : "-"}]
            puts [format "%s %s->%s at %.2f ns  delay %.1f ps  t1090 %.3f ns  offset %.1f mV  dead %.1f ps  droop %s  margin %.1f ps  charge %.4f pC" \
                      $cell [dict get $time from] [dict get $time to] [expr {$edge * 1e9}] \
                      [dict get $delay value] [dict get $time value] [dict get $offsets $edge] \
                      [dict get $dead value] $droop [dict get $margin value] [dict get $charge value]]
        }
    }
    dict for {key skew} [dict get $spread skews] {
        puts [format "skew b-a %s %.2f ps, %.2f ps from the 0<->3 mean" $key $skew \
                  [expr {$skew - [dict get $spread mean]}]]
    }
}

if {[catch report message]} {
    puts stderr "switching_post: $message"
    exit 1
}
