# Trim controller through ORFS on sky130hd, with the figures of the routed design

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable design trim_controller
}

proc flow::fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# The first number after a pattern in a file; a missing file or line fails
proc flow::read_figure {file pattern} {
    if {![file exists $file]} {
        fail "no report $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp -line -- "$pattern\\s*(-?\[0-9.eE+-\]+)" $text -> value]
        || ![string is double -strict $value]} {
        fail "no '$pattern' in $file"
    }
    return $value
}

proc flow::run {} {
    variable root
    variable design
    global env

    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    # At most two threads; the whole flow is a few CPU minutes
    set command [list /usr/bin/time -f {cpu %U %S} -o [file join $work cpu.txt] \
                     make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                     WORK_HOME=$work NUM_CORES=2 finish]
    if {[catch {exec {*}$command >$log 2>@1} message]} {
        set handle [open $log]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-20 end] \n]
        fail "ORFS stopped ($log)"
    }
    set handle [open [file join $work cpu.txt]]
    set times [read $handle]
    close $handle
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $times -> user system]} {
        fail "no CPU time for the flow: $times"
    }

    set reports [file join $work reports sky130hd $design base]
    set results [file join $work results sky130hd $design base]
    if {![file exists [file join $results 6_final.odb]]} {
        fail "no routed design in $results"
    }

    # Worst slack over both corners, derate on
    set corners [file join $reports 6_corners.rpt]
    set setup {}
    set hold {}
    foreach corner {slow fast} {
        lappend setup [read_figure $corners "^$corner setup_slack_ns"]
        lappend hold [read_figure $corners "^$corner hold_slack_ns"]
    }
    puts "setup slack at slow and fast: [join $setup {, }] ns"
    puts "hold slack at slow and fast: [join $hold {, }] ns"

    # Markers left in the detailed router's report
    set drc [file join $reports 5_route_drc.rpt]
    if {![file exists $drc]} {
        fail "no report $drc"
    }
    set handle [open $drc]
    set violations [regexp -all -line {^violation type:} [read $handle]]
    close $handle

    puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
    puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
    puts "route_violations = $violations"
    puts "cells = [expr {int([read_figure $corners {^cells}])}]"
    puts "cell_area_um2 = [read_figure $corners {^cell_area_um2}]"
    puts "die_area_um2 = [read_figure $corners {^die_area_um2}]"
    puts "cpu_s = [format %.1f [expr {$user + $system}]]"
}

flow::run
