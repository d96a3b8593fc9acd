#!/usr/bin/env tclsh
# Figures of the wake bench from its waveform file

source [file join [file dirname [info script]] measure.tcl]

# wake-ups: window, wanted level, rail voltage parameter
set events {
    {46e-9  60e-9  0 V06}
    {69e-9  85e-9  3 VDD}
    {102e-9 120e-9 1 V10}
}

proc report {} {
    global env events
    foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_V10 SIGNOFF_V06} {
        set lower SIGNOFF_[string tolower [string range $name 8 end]]
        if {![info exists env($name)] && [info exists env($lower)]} {
            set env($name) $env($lower)
        }
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set columns {time en vdrv pa_a pa_b}
    foreach cell {a b} {
        foreach rail {18 14 10 06} {
            lappend columns ${cell}_i$rail
        }
    }
    set data [measure::read [file join $env(SIGNOFF_DIR) wake.dat] $columns]

    # each wake-up must end near the wanted level, then within 2% of where it settles
    set worst 0.0
    foreach event $events {
        lassign $event start end level rail
        set part [measure::between $data [expr {$start - 1e-9}] $end]
        foreach pin {pa_a pa_b} {
            set settled [lindex [measure::column $part $pin] end]
            set wanted $env(SIGNOFF_$rail)
            if {abs($settled - $wanted) > 0.1} {
                error "$pin settles at $settled V after the wake-up to level $level, not near $wanted V"
            }
            set time [measure::wake $part en $pin $settled]
            puts [format "wake to level %d on %s: %.3f ns, settled at %.4f V" $level $pin $time $settled]
            set worst [expr {max($worst, $time)}]
        }
    }
    puts [format "wake_ns = %.4f" $worst]

    # supply ramp and standby, en low: charge from a higher rail into a lower one
    set ramp [measure::between $data 0 40e-9]
    set times [measure::column $ramp time]
    set charge 0.0
    foreach cell {a b} {
        set currents {}
        foreach rail {06 10 14 18} {
            lappend currents [measure::column $ramp ${cell}_i$rail]
        }
        set previous ""
        foreach t $times i06 [lindex $currents 0] i10 [lindex $currents 1] \
                i14 [lindex $currents 2] i18 [lindex $currents 3] {
            set flow [measure::flow [list $i06 $i10 $i14 $i18]]
            if {$previous ne ""} {
                lassign $previous t0 f0
                set charge [expr {$charge + 0.5 * ($flow + $f0) * ($t - $t0)}]
            }
            set previous [list $t $flow]
        }
    }
    puts [format "ramp_cross_charge_pc = %.5f" [expr {$charge * 1e12}]]
}

if {[catch report message]} {
    puts stderr "wake_post: $message"
    exit 1
}
