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
        foreach kind {i g m} {
            foreach rail {18 14 10 06} {
                lappend columns ${cell}_$kind$rail
            }
        }
    }
    set data [measure::read [file join $env(SIGNOFF_DIR) switching.dat] $columns]

    set names {level_error transition_time cross_charge dead_time droop guard_margin}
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

    set figures [list \
        level_error_mv %.2f [measure::worst $all(level_error) max] \
        rise_ns %.4f [measure::worst $rises max] \
        fall_ns %.4f [measure::worst $falls max] \
        cross_charge_pc %.4f [measure::worst $all(cross_charge) max] \
        dead_time_ps %.2f [measure::worst $all(dead_time) min] \
        dead_time_max_ps %.2f [measure::worst $all(dead_time) max] \
        droop_pct %.3f [measure::worst $all(droop) max] \
        guard_margin_ps %.2f [measure::worst $all(guard_margin) min]]
    foreach {name form item} $figures {
        puts "$name = [format $form [dict get $item value]]"
    }

    # detail per cell and transition
    foreach cell {a b} {
        set offsets {}
        foreach item $values($cell,level_error) {
            dict set offsets [dict get $item edge] [dict get $item value]
        }
        foreach time $values($cell,transition_time) charge $values($cell,cross_charge) \
                dead $values($cell,dead_time) droop $values($cell,droop) \
                margin $values($cell,guard_margin) {
            set edge [dict get $time edge]
            puts [format "%s %s->%s at %.2f ns  t1090 %.3f ns  offset %.1f mV  dead %.1f ps  droop %.2f %%  margin %.1f ps  charge %.4f pC" \
                      $cell [dict get $time from] [dict get $time to] [expr {$edge * 1e9}] \
                      [dict get $time value] [dict get $offsets $edge] [dict get $dead value] \
                      [dict get $droop value] [dict get $margin value] [dict get $charge value]]
        }
    }
}

if {[catch report message]} {
    puts stderr "switching_post: $message"
    exit 1
}
