#!/usr/bin/env tclsh
# Trim bench: one ngspice session a sample. Test mode characterises both cells, the
# reference and the comparator, normal mode measures the skew of all twelve transitions
# at mid codes, the search runs on the fitted model in Icarus while ngspice waits, and
# the same transient resumes at the codes found to measure the skew after trim.

set here [file dirname [file normalize [info script]]]
source [file join $here trim_fit.tcl]
source [file join $here model_fit.tcl]
source [file join $here skew.tcl]
source [file join $here .. model search.tcl]
source [file join $here words.tcl]

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period_ps 20000.0

    # Comparator input differences, volts, one every two clocks. Each is applied 4 ns
    # after an even edge and strobed 3 ns after the next odd edge, so every decision falls
    # on the same toggle phase, as in the search, and the inputs have settled through
    # their 1 kOhm and 2 pF. With a strobe on every clock both phases were mixed, the
    # inputs were still settling, and the decisions came out of order in runs at a
    # looser step control.
    variable steps {-0.010 -0.004 -0.0015 0 0.0015 0.004 0.010}

    # test mode: three settings of both codes and the centre, each held for a window
    # with cell a selected and, in the first two, one with cell b selected. Codes and
    # centres only add units from one setting to the next, so no centre unit is left
    # with a floating plate. The lowest centre keeps the reference later than the
    # sliced PA pin on both edges at every corner, since the fit takes both XOR pulses
    # as positive.
    variable settings {{0 64} {8 96} {15 224}}
    variable selections {{a b} {a b} {a}}

    # The toggle flop and the level registers' slaves start from an initial condition,
    # since the operating point can leave a latch half set or in either state. The toggle
    # then held one state for two clocks, and where the reference leg started at level 3
    # its first fall came 157 ps late while the centre units' floating plates were pulled
    # onto their drain diodes. Every path now makes its first edge from level 0 to 3 at
    # 10 ns, and the first window starts on the second edge.
    variable first_window 20
    variable window 20

    # A bank unit switched on gets its PMOS half from a small inverter that drives that
    # bit's unit in every bank, 3 ns to its midpoint and 8 ns to 10% at ss_cold, and the
    # first falling trim-node edge 3 ns after a code change came 50 ps early. Each later
    # setting changes codes and centre 4 ns after the last edge of the window before,
    # skips the edge that follows and starts its first window 16 ns after the change.
    variable change_lead 16

    # normal mode: tg10 makes once after test mode, then the shortest sequence that
    # holds all twelve transitions, from 2 so that p14 makes before it too. The search
    # result is applied 0.5 ns after the settling symbol's edge, and the first transition
    # measured at the new codes comes 19.5 ns later, when the bank units have settled.
    variable exercise {1}
    variable sequence {2 1 0 3 2 3 1 3 0 2 0 1 2}
    variable settle {1}

    # common mode of the forced comparator inputs, a fraction of vdd near the divider's
    variable threshold_ratio [expr {1.0 / 45}]

    # Largest time step. Between edges the circuit is quiet, and 200 ps in place of
    # 50 ps takes a quarter off the skew runs; the twelve skews at ss_cold sample 3
    # moved by 0.9 ps at most and the worst of them by 0.3 ps, about the spread that a
    # change to the test windows alone gives at 50 ps. 500 ps saves only 4% of the time
    # points and moves single skews by 0.4 ps.
    variable max_step 200p

    # Default tolerances. A trtol of 14 moved the skews at ss_cold by up to 2 ps and a
    # chgtol of 1e-13 the PA delays by 22 ps, though they cut the time points by a fifth
    # and by half.
    variable options {method=gear klu rshunt=1e12}

    variable cpu 0.0
}

proc trim::setting {name} {
    global env
    if {![info exists env($name)]} {
        error "$name is not set"
    }
    return $env($name)
}

# Top netlist. For tests, offset {cell ps} gives each cell a clock of its own through its
# own kit buffer, that cell's ps later, so both clock buffers carry the same load. The
# clocks are global nodes, named so that no node inside a cell can share them.
proc trim::top {offset} {
    variable root
    if {$offset eq ""} {
        return ".include [file join $root cells mode_ladder.spice]"
    }
    set handle [open [file join $root cells mode_ladder.spice]]
    set text [read $handle]
    close $handle
    lassign $offset cell picoseconds
    if {$cell ni {a b} || ![string is double -strict $picoseconds]} {
        error "clock offset must be a cell (a or b) and ps, not '$offset'"
    }
    foreach instance {a b} {
        if {![regsub -line "^x$instance clk " $text "x$instance bench_clock_$instance " text]} {
            error "no instance x$instance in mode_ladder"
        }
    }
    return ".global bench_clock_a bench_clock_b\n$text"
}

# Times of the plan, ns; clock edges are at multiples of 10 ns
proc trim::plan {} {
    variable settings
    variable selections
    variable first_window
    variable window
    variable exercise
    variable sequence
    variable settle
    variable change_lead

    set windows {}
    set start $first_window
    set change 0
    foreach setting $settings cells $selections {
        if {$start > $first_window} {
            set change [expr {$start - 6}]
            set start [expr {$change + $change_lead}]
        }
        foreach cell $cells {
            lappend windows [list $cell $start [expr {$start + $window}] $change {*}$setting]
            set start [expr {$start + $window}]
        }
    }
    set test_end [expr {$start + 1}]

    # The first word after test mode is loaded on the first clock edge after it. The
    # session stops and ends 0.5 ns after the edge that ends the last symbol of a
    # sequence, which is the first time the skew measurement takes that symbol whole.
    set first_word [expr {10 * (int($test_end / 10) + 1)}]
    set before [expr {$first_word + 10 * [llength $exercise]}]
    set stop [expr {$before + 10 * [llength $sequence] + 0.5}]
    set after [expr {$before + 10 * ([llength $sequence] + [llength $settle])}]
    set end [expr {$after + 10 * [llength $sequence] + 0.5}]
    return [dict create windows $windows first_word $first_word before $before \
                stop $stop after $after end $end]
}

# Level words of both cells: the same symbol on every clock edge, the test-mode edges
# held at 0
proc trim::words {plan} {
    variable exercise
    variable sequence
    variable settle
    set levels [lrepeat [expr {[dict get $plan first_word] / 10 - 1}] 0]
    lappend levels {*}$exercise {*}$sequence {*}$settle {*}$sequence 0
    return [words_pwl a 5 10 $levels]
}

# Strobe of the comparator for step k and the time its decision is read, ns
proc trim::strobe_time {k} {
    return [expr {20 * $k + 13}]
}

proc trim::decision_time {k} {
    return [expr {[strobe_time $k] + 6}]
}

# Comparator strobe, one pulse of 5 ns for each step of the forced comparator inputs and
# none after them, so the comparator does not regenerate through the test windows
proc trim::strobe {} {
    variable steps
    set points "0 0"
    for {set k 0} {$k < [llength $steps]} {incr k} {
        set rise [strobe_time $k]
        append points " ${rise}n 0 $rise.05n {vdd} [expr {$rise + 4.95}]n {vdd} [expr {$rise + 5}]n 0"
    }
    return "vstb stbs 0 pwl($points)"
}

# Piecewise-linear bit of a value that steps at the given times, ns
proc trim::steps_pwl {changes bit} {
    set previous [expr {([lindex $changes 1] >> $bit) & 1}]
    set points "0 {vdd*$previous}"
    foreach {time value} [lrange $changes 2 end] {
        set level [expr {($value >> $bit) & 1}]
        if {$level != $previous} {
            append points " ${time}n {vdd*$previous} [expr {$time + 0.1}]n {vdd*$level}"
            set previous $level
        }
    }
    return "pwl($points)"
}

# The netlist of the session
proc trim::netlist {offset plan} {
    variable root
    variable steps
    variable options
    set vdd [setting SIGNOFF_VDD]
    set lines [list "mode-ladder trim bench" \
        ".include [setting SIGNOFF_HEADER]" \
        ".include [setting SIGNOFF_NETLIST]" \
        ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include [file join $root cells switching_cell.spice]" \
        [top $offset] \
        ".options $options"]
    lappend lines ".include [file join $root benches rails.spice]"
    lappend lines {

* clock, strobe and level words through kit buffers
vlog vlogic 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
}
    lappend lines [strobe] [words $plan]
    if {$offset ne ""} {
        foreach cell {a b} {
            set start [expr {10000 + ($cell eq [lindex $offset 0] ? [lindex $offset 1] : 0)}]
            lappend lines "vclk_$cell clks_$cell 0 pulse(0 {vdd} ${start}p 50p 50p 4.95n 10n)" \
                "xbclk_$cell clks_$cell 0 0 vlogic vlogic bench_clock_$cell sky130_fd_sc_hd__buf_8"
        }
    }
    lappend lines {bw1 sw1 0 v=v(wa1)*v(vlogic)
bw0 sw0 0 v=v(wa0)*v(vlogic)
xbclk clks 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
xbstb stbs 0 0 vlogic vlogic strobe sky130_fd_sc_hd__buf_2
xba1 sw1 0 0 vlogic vlogic la1 sky130_fd_sc_hd__buf_2
xba0 sw0 0 0 vlogic vlogic la0 sky130_fd_sc_hd__buf_2
xbb1 sw1 0 0 vlogic vlogic lb1 sky130_fd_sc_hd__buf_2
xbb0 sw0 0 0 vlogic vlogic lb0 sky130_fd_sc_hd__buf_2
ven en 0 {vdd}}

    # test mode, select, codes and centre
    set test_end [dict get $plan first_word]
    set fall [expr {$test_end - 9}]
    lappend lines "vtest test 0 pwl(0 {vdd} ${fall}n {vdd} [expr {$fall + 0.1}]n 0)"
    lassign [lindex [dict get $plan windows] 0] - - - - code centre
    set select {0 0}
    set codes [list 0 $code]
    set centres [list 0 $centre]
    foreach window [dict get $plan windows] {
        lassign $window cell start end change code centre
        lappend select [expr {$start - 3}] [expr {$cell eq "b"}]
        if {$change > 0} {
            lappend codes $change $code
            lappend centres $change $centre
        }
    }
    lappend codes [expr {$test_end - 8}] 8
    lappend lines "vsel sel 0 [steps_pwl $select 0]"
    # the code pins are the test codes plus a step that the search result sets
    foreach {cell pins} {a {ta3 ta2 ta1 ta0} b {tb3 tb2 tb1 tb0}} {
        foreach pin $pins bit {3 2 1 0} {
            lappend lines "vstep_$pin $pin ${pin}_test dc 0" "v$pin ${pin}_test 0 [steps_pwl $codes $bit]"
        }
    }
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend lines "vc$bit c$bit 0 [steps_pwl $centres $bit]"
    }

    # comparator inputs forced around the threshold, step k from 9 ns before its strobe;
    # the XOR output is read before the filter, so the force leaves it alone
    variable threshold_ratio
    set threshold [expr {$vdd * $threshold_ratio}]
    set points "0 [expr {$threshold + [lindex $steps 0]}]"
    for {set k 1} {$k < [llength $steps]} {incr k} {
        set t [expr {[strobe_time $k] - 9}]
        append points " ${t}n [expr {$threshold + [lindex $steps $k-1]}]\
                        $t.1n [expr {$threshold + [lindex $steps $k]}]"
    }
    lappend lines "vff ff 0 pwl($points)" \
        "rff ff xdut.xpd.xcore.filtered 1k" \
        "vft ft 0 $threshold" \
        "rft ft xdut.xpd.xcore.threshold 1k"
    lappend lines {
xdut clk en test la1 la0 lb1 lb0 ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0
+ sel strobe c7 c6 c5 c4 c3 c2 c1 c0 cmp pa_a pa_b
+ v18_a v14_a v10_a v06_a v18_b v14_b v10_b v06_b vdrv 0 mode_ladder

rla pa_a 0 50
cla pa_a 0 5p
rlb pa_b 0 50
clb pa_b 0 5p
}

    # toggle high and every level register's slave at level 0 from the operating point;
    # ngspice warns of and drops an .ic on a node that is not there, which trim::command
    # takes as an error
    set start [list "v(xdut.xpd.xtoggle.xr.e)=0" "v(xdut.xpd.xtoggle.xr.f)=$vdd"]
    foreach decoder {xdut.xa.xdec xdut.xb.xdec xdut.xpd.xref.xdec} {
        foreach register {xr1 xr0} {
            lappend start "v($decoder.$register.e)=$vdd" "v($decoder.$register.f)=0"
        }
    }
    lappend lines ".ic [join $start]"
    variable max_step
    lappend lines ".tran 50p [dict get $plan end]n 0 $max_step" ".end"
    return [join $lines \n]
}

# ngspice in pipe mode, one command at a time; every reply ends at a marker line
proc trim::start {deck} {
    set dir [file dirname $deck]
    set channel [open "|sh -c {cd '$dir' && exec /usr/bin/time -f 'cpu %U %S'\
                       ngspice -p '[file tail $deck]' 2>&1}" r+]
    fconfigure $channel -buffering line
    command $channel "set num_threads=1"
    return $channel
}

proc trim::command {channel text} {
    puts $channel $text
    puts $channel "echo @@@"
    set reply ""
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended during '$text': [string range $reply end-600 end]"
        }
        if {$line eq "@@@"} {
            break
        }
        append reply $line\n
    }
    foreach line [split $reply \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted by|no such vector|not available|timestep too small|ic on non-existent node} $line]} {
            error "ngspice, '$text': $line"
        }
    }
    return $reply
}

# Analysis time of the session so far, s. This ngspice counts it in wall-clock seconds, so
# it runs over the session's CPU time when the machine is loaded
proc trim::analysis_seconds {channel} {
    set reply [command $channel "rusage time"]
    if {![regexp {analysis time \(seconds\) = ([0-9.eE+-]+)} $reply -> seconds]} {
        error "no analysis time from ngspice: $reply"
    }
    return $seconds
}

proc trim::finish {channel} {
    variable cpu
    puts $channel quit
    flush $channel
    set text [read $channel]
    catch {close $channel}
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $text -> user system]} {
        error "no cpu time from the ngspice session: [string range $text end-300 end]"
    }
    set cpu [expr {$cpu + $user + $system}]
}

# Columns of the waveform files; the first one also holds every switch gate of both
# cells for the model's transition fit
proc trim::columns {{gates 0}} {
    set columns {time clk vdrv pa_a pa_b reference picked xor divider a_w1 a_w0 b_w1 b_w0 cmp}
    if {$gates} {
        foreach cell {a b} {
            foreach gate {g18 g14 g10p g10n g06} {
                lappend columns ${cell}_$gate
            }
        }
    }
    return $columns
}

proc trim::write {channel file {gates 0}} {
    set lets {}
    if {$gates} {
        foreach cell {a b} {
            foreach gate {g18 g14 g10p g10n g06} {
                lappend lets "let ${cell}_$gate = v(xdut.x$cell.xcore.$gate)"
            }
        }
    }
    command $channel "[join $lets \n]
let reference = v(xdut.xpd.xcore.reference)
let picked = v(xdut.xpd.xcore.picked)
let xor = v(xdut.xpd.xcore.xor_out)
let divider = v(xdut.xpd.xcore.divider_out)
let a_w1 = v(la1)
let a_w0 = v(la0)
let b_w1 = v(lb1)
let b_w0 = v(lb0)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata $file [lrange [columns $gates] 1 end]"
    return [measure::read [file join [setting SIGNOFF_DIR] $file] [columns $gates]]
}

# Average of a column over a window, trapezoids
proc trim::average {data name start end} {
    set times [measure::column $data time]
    lassign [measure::slice $times [measure::column $data $name] $start $end] stamps values
    set sum 0.0
    foreach t0 [lrange $stamps 0 end-1] t1 [lrange $stamps 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$sum / ($end - $start)}]
}

# Edge delays in one test window: the PA pins at the middle of their settled swing, the
# level the skew is taken at, and the reference at the XOR input. The window holds one
# edge a clock period from start.
proc trim::window_delays {data start end} {
    set times [measure::column $data time]
    set drive [measure::at $times [measure::column $data vdrv] $start]
    set result {}
    foreach cell {a b} {
        set output [measure::column $data pa_$cell]
        set first [measure::settled $times $output [expr {$start + 10e-9}]]
        set second [measure::settled $times $output [expr {$start + 20e-9}]]
        set fraction [expr {($first + $second) / (2.0 * $drive)}]
        dict set result $cell [trimfit::edge_delays $data pa_$cell $start $end $fraction]
    }
    dict set result ref [trimfit::edge_delays $data reference $start $end]
    return $result
}

# Model parameters from the test-mode part of the session
proc trim::characterise {data plan vdd seed} {
    variable period_ps
    variable steps

    set threshold [trim::average $data divider 60e-9 100e-9]
    set params [dict create vdrv $vdd period_ps $period_ps tau_ns 1000 xor_offset_v 0 \
                    threshold_v $threshold noise_v 0.0003 seed $seed]

    # delays against code and centre, averaged over both windows of a setting
    set xor_points {}
    foreach window [dict get $plan windows] {
        lassign $window cell start end - code centre
        set delays [window_delays $data [expr {$start * 1e-9}] [expr {$end * 1e-9 - 1e-9}]]
        foreach node {a b ref} {
            foreach edge {rise fall} {
                lappend sum($node,$edge,$code,$centre) [dict get $delays $node $edge]
            }
        }
        set rise [expr {[dict get $delays ref rise] - [dict get $delays $cell rise]}]
        set fall [expr {[dict get $delays ref fall] - [dict get $delays $cell fall]}]
        lappend xor_points [list $cell $rise $fall [average $data xor [expr {$start * 1e-9}] [expr {$end * 1e-9}]]]
    }
    foreach {node name x} {a cell_a code b cell_b code ref ref centre} {
        foreach edge {rise fall} {
            set points {}
            foreach key [lsort [array names sum $node,$edge,*]] {
                lassign [split $key ,] - - code centre
                set total 0.0
                foreach value $sum($key) {
                    set total [expr {$total + $value}]
                }
                lappend points [list [set $x] [expr {$total / [llength $sum($key)]}]]
            }
            lassign [trimfit::quadratic [lsort -real -index 0 $points]] d0 slope q
            dict set params ${name}_${edge}_d0 $d0
            dict set params ${name}_${edge}_[expr {$node eq "ref" ? "unit" : "lsb"}] $slope
            dict set params ${name}_${edge}_q $q
        }
    }

    # comparator decisions, read 1 ns after each strobe ends
    set times [measure::column $data time]
    set levels [measure::column $data cmp]
    set decisions {}
    set k 0
    foreach step $steps {
        set level [measure::at $times $levels [expr {[decision_time $k] * 1e-9}]]
        lappend decisions [list $step [expr {$level > $vdd / 2.0}]]
        incr k
    }
    dict set params offset_v [trimfit::offset $decisions]
    set params [dict merge $params [trimfit::xor_fit $xor_points $vdd $period_ps]]

    return [transition_names $params]
}

# The cells' fitted rise and fall delays are the model's 0->3 and 3->0 transitions
proc trim::transition_names {params} {
    foreach cell {a b} {
        foreach {edge transition} {rise 03 fall 30} {
            foreach name {d0 lsb q} {
                dict set params ${cell}_${transition}_$name [dict get $params cell_${cell}_${edge}_$name]
                dict unset params cell_${cell}_${edge}_$name
            }
        }
    }
    return $params
}

# The rest of the model's parameters: the switch core from its block runs, and every
# transition's gate edges and delay at mid codes from the normal-mode part of the
# session. The session steps the codes on the 0<->3 toggle alone, so every other
# up-step takes the 0->3 step a code and every other down-step the 3->0 one.
proc trim::cells_model {data params} {
    variable cpu
    set dir [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set rails [list [setting SIGNOFF_V06] [setting SIGNOFF_V10] [setting SIGNOFF_V14] $vdd]
    foreach {deck generator} {arrays.spice arrays_deck core.spice core_deck} {
        set handle [open [file join $dir $deck] w]
        puts $handle [modelfit::$generator [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST] $vdd $rails]
        close $handle
        lassign [modelfit::batch $dir $deck] log seconds
        set cpu [expr {$cpu + $seconds}]
    }
    set core [modelfit::capacitances [modelfit::core_figures $log] $vdd]
    set core [dict merge $core [lindex [modelfit::currents $dir $vdd $rails] 0]]
    dict set core vdrv $vdd
    foreach name {06 10 14 18} value $rails {
        dict set core rail_${name}_v $value
    }
    set core [dict merge [dict create rail_ohm 0.2 rail_pf 200 load_ohm 50 load_pf 5] $core]

    set cells [dict create]
    foreach cell {a b} {
        set cells [dict merge $cells [modelfit::edges $data $cell $core] \
                       [delays_at_mid $cell [measure::delay $data $cell] $params]]
    }
    return [dict merge $core $cells $params]
}

# Delay laws of one cell's transitions other than 0->3 and 3->0, from their delays at
# code 8 (measure::delay items) and the 0->3 step a code for up-steps, the 3->0 one for
# down-steps
proc trim::delays_at_mid {cell items params} {
    set result [dict create]
    foreach item $items {
        set transition [dict get $item from][dict get $item to]
        if {$transition in {03 30}} {
            continue
        }
        if {[dict exists $result ${cell}_${transition}_d0]} {
            error "cell $cell runs $transition twice"
        }
        if {[dict get $item to] > [dict get $item from]} {
            set step 03
        } else {
            set step 30
        }
        set lsb [dict get $params ${cell}_${step}_lsb]
        set q [dict get $params ${cell}_${step}_q]
        dict set result ${cell}_${transition}_d0 [expr {[dict get $item value] - 8 * $lsb - 64 * $q}]
        dict set result ${cell}_${transition}_lsb $lsb
        dict set result ${cell}_${transition}_q $q
    }
    return $result
}

proc trim::run {} {
    variable cpu
    variable sequence
    global env

    set dir [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set seed [setting SIGNOFF_SEED]
    set offset ""
    if {[info exists env(TRIM_CLOCK_OFFSET)]} {
        set offset $env(TRIM_CLOCK_OFFSET)
    }
    set plan [plan]
    set deck [file join $dir session.spice]
    set handle [open $deck w]
    puts $handle [netlist $offset $plan]
    close $handle

    # test mode and the skew at mid codes
    set channel [start $deck]
    set split {}
    if {[catch {
        command $channel "stop when time = [dict get $plan first_word]n"
        command $channel "stop when time = [dict get $plan stop]n"
        command $channel run
        lappend split [analysis_seconds $channel]
        command $channel resume
        lappend split [analysis_seconds $channel]
        set data [write $channel before.dat 1]
    } message]} {
        catch {finish $channel}
        error $message
    }
    set params [characterise $data $plan $vdd $seed]
    set margin 5e-9
    set normal [measure::between $data [expr {[dict get $plan before] * 1e-9 - $margin}] [dict get $plan stop]e-9]
    if {[catch {cells_model $normal $params} params]} {
        catch {finish $channel}
        error $params
    }
    set paramfile [file join $dir model.txt]
    set handle [open $paramfile w]
    puts $handle "# fitted to the transistor runs of this corner and sample"
    dict for {name value} $params {
        puts $handle "$name $value"
    }
    close $handle
    set before [skew::offsets $normal]

    # search on the model while ngspice waits
    if {[catch {search::run $paramfile [file join $dir search]} found]} {
        catch {finish $channel}
        error $found
    }
    set code_a [dict get $found code_a]
    set code_b [dict get $found code_b]
    set centre [dict get $found centre]

    # the same transient at the codes found; left out when they are the mid codes
    set after $before
    if {$code_a != 8 || $code_b != 8} {
        if {[catch {
            foreach {cell code} [list a $code_a b $code_b] {
                foreach bit {3 2 1 0} {
                    set step [expr {$vdd * ((($code >> $bit) & 1) - ((8 >> $bit) & 1))}]
                    command $channel "alter vstep_t$cell$bit dc = $step"
                }
            }
            command $channel resume
            lappend split [analysis_seconds $channel]
            set data [write $channel after.dat]
        } message]} {
            catch {finish $channel}
            error $message
        }
        set after [skew::offsets [measure::between $data \
            [expr {[dict get $plan after] * 1e-9 - $margin}] [dict get $plan end]e-9]]
    }
    finish $channel

    foreach {name result} [list before $before after $after] {
        if {[llength [dict get $result skews]] != [llength $sequence] - 1} {
            error "skew $name trim has [llength [dict get $result skews]] transitions,\
                   expected [expr {[llength $sequence] - 1}]"
        }
        puts "skew $name, t_b - t_a per transition in ps:\
              [lmap v [dict get $result skews] {format %.1f $v}]"
    }
    puts "transitions: [dict get $before transitions]"
    foreach cell {a b} {
        puts [format "cell %s PA pin: %.2f ps a code on the rise, %.2f ps on the fall" $cell \
                  [dict get $params ${cell}_03_lsb] [dict get $params ${cell}_30_lsb]]
    }
    puts [format "reference: %.2f and %.2f ps a centre unit, %.1f and %.1f ps after cell a at code 8 and centre 0" \
              [dict get $params ref_rise_unit] [dict get $params ref_fall_unit] \
              [expr {[dict get $params ref_rise_d0] - [dict get $params a_03_d0] - 8 * [dict get $params a_03_lsb] - 64 * [dict get $params a_03_q]}] \
              [expr {[dict get $params ref_fall_d0] - [dict get $params a_30_d0] - 8 * [dict get $params a_30_lsb] - 64 * [dict get $params a_30_q]}]]
    puts [format "comparator offset %.2f mV, threshold %.2f mV, XOR gain %.3f, selector paths a %.1f ps and b %.1f ps" \
              [expr {[dict get $params offset_v] * 1e3}] [expr {[dict get $params threshold_v] * 1e3}] \
              [dict get $params xor_gain] [dict get $params sel_a_ps] [dict get $params sel_b_ps]]
    puts "skew_after_ps = [format %.2f [dict get $after worst]]"
    puts "skew_before_ps = [format %.2f [dict get $before worst]]"
    puts "spread_ps = [format %.2f [skew::spread $before]]"
    puts "code_a = $code_a"
    puts "code_b = $code_b"
    puts "centre = $centre"
    puts "clipped = [dict get $found clipped]"
    puts "cpu_s = [format %.1f $cpu]"
    set parts [list "test mode [format %.1f [lindex $split 0]] s" \
                   "skew at mid codes [format %.1f [expr {[lindex $split 1] - [lindex $split 0]}]] s"]
    if {[llength $split] > 2} {
        lappend parts "skew at the codes found [format %.1f [expr {[lindex $split 2] - [lindex $split 1]}]] s"
    }
    puts "ngspice analysis time, wall clock: [join $parts {, }]"
    if {[dict get $found clipped]} {
        error "the search clipped: code_a $code_a, code_b $code_b, centre $centre"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch trim::run message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
