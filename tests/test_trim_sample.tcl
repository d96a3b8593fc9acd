# One mismatch sample is one draw: the same seed gives the same cells, another seed others
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] lib trim_env.tcl]
source [file join [file dirname [info script]] .. benches trim.tcl]

set work [check::workdir trim_sample]

# PA edge delays of both cells over the first test window of the trim bench's session
proc delays {name seed} {
    global work
    set dir [file join $work $name]
    trim_env::setup $dir tt $seed
    set plan [trim::plan]
    set deck [file join $dir session.spice]
    set handle [open $deck w]
    puts $handle [trim::netlist "" $plan]
    close $handle
    set channel [trim::start $deck]
    if {[catch {
        trim::command $channel "stop when time = [expr {$trim::first_window + 22}]n"
        trim::command $channel run
        set data [trim::write $channel run.dat]
    } message]} {
        catch {trim::finish $channel}
        error $message
    }
    trim::finish $channel
    set start [expr {$trim::first_window * 1e-9}]
    return [trim::window_delays $data $start [expr {$start + 19e-9}]]
}

set first {}
set second {}
set other {}
check::case trim_sample_runs {
    set ::first [delays first 3]
    set ::second [delays second 3]
    set ::other [delays other 4]
}

check::case trim_sample_same_draw {
    foreach node {a b ref} {
        foreach edge {rise fall} {
            check::near "$node $edge, second session" [dict get $::second $node $edge] \
                [dict get $::first $node $edge] 0.01
        }
    }
}

# the draw is really there: cells a and b differ, and another seed moves them
check::case trim_sample_mismatch_on {
    set spread [expr {abs([dict get $::first a rise] - [dict get $::first b rise])
                      + abs([dict get $::first a rise] - [dict get $::other a rise])}]
    check::true {$spread > 0.2} "cells and seeds agree within [format %.3f $spread] ps, no mismatch drawn"
}

check::summary
