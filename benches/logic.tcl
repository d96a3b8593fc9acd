# Trim controller bench: self-checking cases on the mode-ladder model in Icarus

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {benches/logic_tb.sv model/mode_ladder_model.sv rtl/trim_controller.sv rtl/trim_search.sv}
    variable cpu 0.0

    # The switching cells as the model bench fitted them at tt, under the detector below
    variable fitted model/fitted_tt.txt

    # Cell delays and detector as the trim bench fitted them at tt, sample 1, the base of
    # every case. The detector times a cell by its 0->3 (rise) and 3->0 (fall) delays.
    variable base {
        vdrv 1.8
        period_ps 20000
        tau_ns 1000
        a_03_d0 832.258
        a_03_lsb 5.5133
        a_03_q 0.016527
        a_30_d0 917.723
        a_30_lsb 7.0243
        a_30_q -0.027343
        b_03_d0 832.149
        b_03_lsb 5.5155
        b_03_q 0.015932
        b_30_d0 912.430
        b_30_lsb 7.0291
        b_30_q -0.036171
        ref_rise_d0 1155.510
        ref_rise_unit 2.18576
        ref_rise_q -0.0016321
        ref_fall_d0 1080.431
        ref_fall_unit 1.83954
        ref_fall_q 0.00031422
        xor_gain 0.99255
        xor_offset_v 0
        sel_a_ps 153.341
        sel_b_ps 154.808
        threshold_v 0.0397817
        offset_v 0.00075
        noise_v 0.0003
        seed 1
    }

    # the cell transition of each detector edge
    variable transitions {rise 03 fall 30}

    # Two synchroniser clocks on start, then 6 coarse and 4 cell a decisions of
    # 518 clocks and 10 re-centre and 4 cell b decisions of 512 + 2 * 127
    variable search_clocks [expr {2 + 1 + (6 + 4) * 518 + (10 + 4) * (512 + 2 * 127)}]

    # Tolerances. The coarse pass keeps the last early centre step of one LSB
    # and the cell a search the last early code, so each can end a step low,
    # and either step moves when comparator noise on three strobes meets a
    # lock point within a fraction of a step of its boundary. Cell b is held to
    # the search's rounding budget.
    variable code_a_tolerance 2.0
    variable rounding_lsb 0.6
}

# Cell b moved against cell a by a number of cell a LSBs on both edges
proc logic::cell_b_from_a {lsbs} {
    variable base
    variable transitions
    set result {}
    dict for {edge transition} $transitions {
        set lsb [dict get $base a_${transition}_lsb]
        dict set result b_${transition}_d0 [expr {[dict get $base a_${transition}_d0] + $lsbs * $lsb}]
        dict set result b_${transition}_lsb $lsb
        dict set result b_${transition}_q [dict get $base a_${transition}_q]
    }
    dict set result sel_b_ps [dict get $base sel_a_ps]
    return $result
}

# name, testbench case, overrides of the base, clipped expected
proc logic::cases {} {
    list \
        [list a_late search [dict merge [cell_b_from_a -3] {seed 21}] 0] \
        [list b_late search [dict merge [cell_b_from_a 3] {seed 22}] 0] \
        [list offset_pos search [dict merge [cell_b_from_a 2] {offset_v 0.005 seed 23}] 0] \
        [list offset_neg search [dict merge [cell_b_from_a -2] {offset_v -0.005 seed 24}] 0] \
        [list clip search [dict merge [cell_b_from_a 10] {seed 25}] 1] \
        [list test_drop test_drop [dict merge [cell_b_from_a 3] {seed 26}] 0] \
        [list start_busy start_busy [dict merge [cell_b_from_a -3] {seed 27}] 0] \
        [list reset_pulse reset_pulse [dict merge [cell_b_from_a 2] {seed 28}] 0]
}

# Noise-free answers from the parameters

proc logic::edge {p cell edge code} {
    variable transitions
    set name ${cell}_[dict get $transitions $edge]
    expr {[dict get $p ${name}_d0] + [dict get $p ${name}_lsb] * $code
          + [dict get $p ${name}_q] * $code * $code + [dict get $p sel_${cell}_ps]}
}

# rise plus fall as the detector sees it, selector path included
proc logic::cell {p cell code} {
    expr {[edge $p $cell rise $code] + [edge $p $cell fall $code]}
}

proc logic::reference {p edge units} {
    expr {[dict get $p ref_${edge}_d0] + [dict get $p ref_${edge}_unit] * $units
          + [dict get $p ref_${edge}_q] * $units * $units}
}

# comparator input minus threshold, volts
proc logic::margin {p code units} {
    set total 0.0
    foreach edge {rise fall} {
        set total [expr {$total + abs([reference $p $edge $units] - [edge $p a $edge $code])}]
    }
    expr {[dict get $p xor_gain] * [dict get $p vdrv] * $total / [dict get $p period_ps]
          + [dict get $p xor_offset_v] + [dict get $p offset_v] - [dict get $p threshold_v]}
}

proc logic::bisect {command low high} {
    set rising [expr {[{*}$command $high] > [{*}$command $low]}]
    if {([{*}$command $low] > 0) == ([{*}$command $high] > 0)} {
        error "no threshold crossing between $low and $high"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {([{*}$command $middle] > 0) == $rising} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2.0}
}

proc logic::centre_margin {p code units} {
    margin $p $code $units
}

proc logic::code_margin {p units code} {
    margin $p $code $units
}

# Centre where the reference meets cell a at code 8, searched from where both
# reference edges are later than the cell, above the fold of the XOR
proc logic::lock_centre {p} {
    set low 0
    while {$low < 255 && ([reference $p rise $low] < [edge $p a rise 8]
                          || [reference $p fall $low] < [edge $p a fall 8])} {
        incr low
    }
    bisect [list centre_margin $p 8] $low 255.0
}

# Cell a code that meets the reference once the coarse pass has kept the last
# early centre step of 4 units and moved one step later
proc logic::lock_code {p} {
    set coarse [expr {4 * int([lock_centre $p] / 4) + 4}]
    bisect [list code_margin $p $coarse] 0.0 15.0
}

# b minus a in cell a LSBs at the codes found
proc logic::mismatch {p code_a code_b} {
    set step [expr {[cell $p a [expr {$code_a + 1}]] - [cell $p a $code_a]}]
    expr {([cell $p b $code_b] - [cell $p a $code_a]) / $step}
}

# Running

# A command under /usr/bin/time, whose CPU time is added to the bench's
proc logic::timed {timefile args} {
    variable cpu
    file delete $timefile
    set failed [catch {exec /usr/bin/time -f {cpu %U %S} -o $timefile {*}$args 2>@1} log]
    if {![file exists $timefile]} {
        error "no CPU time from [lindex $args 0]: $log"
    }
    set handle [open $timefile]
    set times [read $handle]
    close $handle
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $times -> user system]} {
        error "no CPU time from [lindex $args 0]: $times"
    }
    set cpu [expr {$cpu + $user + $system}]
    return [list $failed $log]
}

proc logic::compile {workdir} {
    variable root
    variable sources
    global env

    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the clock gate's model cannot be found"
    }
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set command [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o [file join $workdir logic.vvp]]
    foreach source $sources {
        set path [file join $root $source]
        if {![file exists $path]} {
            error "missing source $source"
        }
        lappend command $path
    }
    foreach library {primitives.v sky130_fd_sc_hd.v} {
        set path [file join $kit $library]
        if {![file exists $path]} {
            error "missing kit model $path"
        }
        lappend command -l $path
    }
    lassign [timed [file join $workdir compile.time] {*}$command] failed log
    if {$failed} {
        error "iverilog failed: [string trim $log]"
    }
}

# name and value a line; a line that is neither, or a name given twice, is an error
proc logic::read_parameters {file} {
    if {![file exists $file]} {
        error "missing parameter file $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set parameters {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$file line $number: expected 'name value', got '$line'"
        }
        if {[dict exists $parameters [lindex $line 0]]} {
            error "$file line $number: [lindex $line 0] given twice"
        }
        dict set parameters [lindex $line 0] [lindex $line 1]
    }
    return $parameters
}

proc logic::write_parameters {file parameters} {
    set handle [open $file w]
    puts $handle "# logic bench case, generated by benches/logic.tcl"
    dict for {name value} $parameters {
        puts $handle "$name $value"
    }
    close $handle
}

# One case; returns the figures that the testbench printed
proc logic::simulate {name tbcase parameters workdir} {
    set dir [file join $workdir $name]
    file mkdir $dir
    set file [file join $dir model.txt]
    write_parameters $file $parameters
    lassign [timed [file join $dir run.time] vvp -n [file join $workdir logic.vvp] +params=$file +case=$tbcase] failed log
    set handle [open [file join $dir run.log] w]
    puts $handle $log
    close $handle
    # vvp goes on after some of its own errors, so any error line fails the run
    set errors [lsearch -all -inline -regexp [split $log \n] {FATAL|ERROR|[Ee]rror}]
    if {$failed || [llength $errors] > 0} {
        set messages $errors
        if {[llength $messages] == 0} {
            set messages [list [string range $log end-400 end]]
        }
        error "run failed: [string trim [join $messages { }]]"
    }

    set figures {}
    foreach figure {code_a code_b done clipped cycles centre unknown_outputs check_failures} {
        if {![regexp -line "^$figure = (\\d+)\\s*$" $log -> value]} {
            error "no $figure in [file join $dir run.log]"
        }
        dict set figures $figure $value
    }
    dict set figures messages [lsearch -all -inline [split $log \n] {CHECK FAILED*}]
    return $figures
}

# Holds one case to the answers; returns the list of failed checks
proc logic::judge {parameters figures clipped_expected} {
    variable search_clocks
    variable code_a_tolerance
    variable rounding_lsb

    set misses [dict get $figures messages]
    dict with figures {}
    if {$done != 1} {
        lappend misses "done is $done"
    }
    if {$clipped != $clipped_expected} {
        lappend misses "clipped is $clipped, expected $clipped_expected"
    }
    if {$cycles != $search_clocks} {
        lappend misses "done $cycles clocks after start, expected $search_clocks"
    }
    set lock [lock_code $parameters]
    if {abs($code_a - $lock) > $code_a_tolerance} {
        lappend misses "code_a $code_a, model lock at code [format %.2f $lock]"
    }
    set apart [mismatch $parameters $code_a $code_b]
    if {$clipped_expected} {
        if {$code_b != 0} {
            lappend misses "code_b $code_b, expected 0 at the end of its range"
        }
    } elseif {abs($apart) > $rounding_lsb} {
        lappend misses "code_b $code_b leaves cell b [format %.2f $apart] LSB from cell a"
    }
    return [list $misses [format "code_a %d (lock %.2f), code_b %d (%.2f LSB from a), clipped %d, %d clocks" \
                              $code_a $lock $code_b $apart $clipped $cycles]]
}

proc logic::run {} {
    variable root
    variable base
    variable fitted
    variable cpu
    global env

    cd $root
    if {[info exists env(SIGNOFF_DIR)]} {
        set workdir [file normalize [file join $env(SIGNOFF_DIR) logic]]
    } else {
        set workdir [file normalize build/logic]
    }
    file delete -force $workdir
    file mkdir $workdir
    compile $workdir
    set switching [read_parameters $fitted]

    set failures 0
    set unknown 0
    set errors 0
    foreach item [cases] {
        lassign $item name tbcase overrides clipped_expected
        set parameters [dict merge $switching $base $overrides]
        if {[catch {simulate $name $tbcase $parameters $workdir} figures]} {
            puts "ERROR $name: $figures"
            incr errors
            continue
        }
        if {[catch {judge $parameters $figures $clipped_expected} verdict]} {
            puts "ERROR $name: $verdict"
            incr errors
            continue
        }
        lassign $verdict misses summary
        incr failures [llength $misses]
        incr unknown [dict get $figures unknown_outputs]
        if {[llength $misses] == 0} {
            puts "PASS $name: $summary"
        } else {
            puts "FAIL $name: $summary: [join $misses {; }]"
        }
    }

    puts "cpu_s = [format %.1f $cpu]"
    if {$errors > 0} {
        puts stderr "logic: $errors case(s) could not run"
        exit 1
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[catch {logic::run} message]} {
    puts stderr "logic: $message"
    exit 1
}
