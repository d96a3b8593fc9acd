# One mismatch sample gives one draw in every ngspice session of the trim bench
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] lib trim_env.tcl]
source [file join [file dirname [info script]] .. benches trim.tcl]

set work [check::workdir trim_sample]

# tap delays of both cells in a session of its own; cell a always at code 8
proc delays {name seed settings} {
    global work
    trim_env::setup [file join $work $name] tt $seed
    trim::session run "" $settings 32n [trim::toggle_control run]
    set data [trim::data run.dat {time clk vdrv pa_a pa_b tap_ref xor}]
    set result {}
    foreach node {tap_a tap_b} {
        dict set result $node [trimfit::edge_delays $data $node 15e-9 32e-9]
    }
    return $result
}

set first {}
set second {}
set moved {}
set other {}
check::case trim_sample_runs {
    set ::first [delays first 3 {centre0 128}]
    set ::second [delays second 3 {centre0 128}]
    # other codes for cell b and the reference: only source values differ
    set ::moved [delays moved 3 {code_b0 3 centre0 40}]
    set ::other [delays other 4 {centre0 128}]
}

check::case trim_sample_same_draw {
    foreach node {tap_a tap_b} {
        foreach edge {rise fall} {
            check::near "$node $edge, second session" [dict get $::second $node $edge] \
                [dict get $::first $node $edge] 0.01
        }
    }
}

# cell a moves only through the shared rails and clock when cell b and the reference
# change code, far less than a new draw would move it
check::case trim_sample_same_draw_other_codes {
    foreach edge {rise fall} {
        check::near "cell a $edge, other codes elsewhere" [dict get $::moved tap_a $edge] \
            [dict get $::first tap_a $edge] 1.0
    }
}

# the draw is really there: cells a and b differ, and another seed moves them
check::case trim_sample_mismatch_on {
    set spread [expr {abs([dict get $::first tap_a rise] - [dict get $::first tap_b rise])
                      + abs([dict get $::first tap_a rise] - [dict get $::other tap_a rise])}]
    check::true {$spread > 0.2} "cells and seeds agree within [format %.3f $spread] ps, no mismatch drawn"
}

check::summary
