#!/usr/bin/env tclsh
# Model bench: the model fitted at one corner and its 10-90% times against both cells'

set here [file dirname [file normalize [info script]]]
source [file join $here model_fit.tcl]
source [file join $here words.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Both cells hold level 0 for three clocks, then run every transition once, in the
    # switching bench's orders
    variable sequences {
        a {0 0 0 1 2 3 0 2 0 3 1 3 2 1 0}
        b {0 0 0 3 2 1 0 2 0 1 3 1 2 3 0}
    }

    # Cell a runs at code 0 and cell b at code 15, so every transition is seen at both
    # ends of the bank and its step a code follows from the pair. The cells carry no
    # mismatch at a corner run, so they differ only in code and in the order of their
    # transitions.
    variable codes {a 0 b 15}

    variable gates {g18 g14 g10p g10n g06}
    variable cpu 0.0
}

proc model::setting {name} {
    global env
    if {![info exists env($name)]} {
        error "$name is not set"
    }
    return $env($name)
}

# One ngspice batch run in dir, its CPU added to the bench's
proc model::ngspice {dir deck} {
    variable cpu
    lassign [modelfit::batch $dir $deck] log seconds
    set cpu [expr {$cpu + $seconds}]
    return $log
}

proc model::rails {} {
    return [list [setting SIGNOFF_V06] [setting SIGNOFF_V10] [setting SIGNOFF_V14] [setting SIGNOFF_VDD]]
}

# Settled pin voltage at one level into the load, with every other switch off: the
# on devices' current equals the load's, and the rail pin sits below its source by the
# rail resistance
proc model::settled {params level vdrv rails} {
    set rail [lindex $rails $level]
    set devices [modelfit::gates_of $level]
    set low 0.0
    set high $rail
    for {set i 0} {$i < 60} {incr i} {
        set v [expr {($low + $high) / 2.0}]
        set load [expr {$v / [dict get $params load_ohm]}]
        set pin [expr {$rail - [dict get $params rail_ohm] * $load}]
        set current 0.0
        foreach device $devices {
            set p [lmap name $modelfit::law_names {dict get $params ${device}_$name}]
            set pmos [dict get $modelfit::devices $device pmos]
            set current [expr {$current + [modelfit::law $p $pmos $vdrv [modelfit::gate_on $device $vdrv] $pin $v]}]
        }
        if {$current > $load} {
            set low $v
        } else {
            set high $v
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Core block runs and their fits; returns the parameters they give
proc model::core {dir} {
    set vdrv [setting SIGNOFF_VDD]
    set rails [rails]
    foreach {deck generator} {arrays.spice arrays_deck core.spice core_deck} {
        set handle [open [file join $dir $deck] w]
        puts $handle [modelfit::$generator [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST] $vdrv $rails]
        close $handle
    }
    ngspice $dir arrays.spice
    set log [ngspice $dir core.spice]
    set params [modelfit::capacitances [modelfit::core_figures $log] $vdrv]
    lassign [modelfit::currents $dir $vdrv $rails] law quality
    dict for {device rms} $quality {
        puts [format "%s current law: rms error %.1f%% of the local current" $device [expr {100 * $rms}]]
    }
    set params [dict merge $params $law]
    foreach name {06 10 14 18} value $rails {
        dict set params rail_${name}_v $value
    }
    return [dict merge [dict create vdrv $vdrv rail_ohm 0.2 rail_pf 200 load_ohm 50 load_pf 5] $params]
}

# Settled level errors and on-resistances at 36 mA-like load currents, from the law
proc model::core_figures {params} {
    set vdrv [dict get $params vdrv]
    set rails [rails]
    set worst 0.0
    foreach level {0 1 2 3} {
        set v [settled $params $level $vdrv $rails]
        set rail [lindex $rails $level]
        set error [expr {1e3 * abs($rail - $v)}]
        set worst [expr {max($worst, $error)}]
        set load [expr {$v / [dict get $params load_ohm]}]
        set ohm [expr {($rail - [dict get $params rail_ohm] * $load - $v) / $load}]
        puts [format "level %d: settles at %.4f V, %.1f mV below its rail, switch %.3f ohm at %.1f mA" \
                  $level $v $error $ohm [expr {1e3 * $load}]]
        dict set figures level_${level}_ohm $ohm
    }
    dict set figures level_error_mv $worst
    return $figures
}

# The cells' session: both cells through their sequences, the PA pins and every gate
proc model::cells_deck {} {
    variable root
    variable sequences
    variable codes
    variable gates
    set lines [list "mode-ladder model bench: both cells through all twelve transitions" \
        ".include [setting SIGNOFF_HEADER]" \
        ".include [setting SIGNOFF_NETLIST]" \
        ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include [file join $root cells switching_cell.spice]" \
        ".include [file join $root cells mode_ladder.spice]" \
        ".options method=gear klu rshunt=1e12"]
    lappend lines ".include [file join $root benches rails.spice]"
    lappend lines {

* clock and level words through kit buffers
vlog vlogic 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
ba1 sa1 0 v=v(wa1)*v(vlogic)
ba0 sa0 0 v=v(wa0)*v(vlogic)
bb1 sb1 0 v=v(wb1)*v(vlogic)
bb0 sb0 0 v=v(wb0)*v(vlogic)
xbclk clks 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
xba1 sa1 0 0 vlogic vlogic la1 sky130_fd_sc_hd__buf_2
xba0 sa0 0 0 vlogic vlogic la0 sky130_fd_sc_hd__buf_2
xbb1 sb1 0 0 vlogic vlogic lb1 sky130_fd_sc_hd__buf_2
xbb0 sb0 0 0 vlogic vlogic lb0 sky130_fd_sc_hd__buf_2
ven en 0 {vdd}
vtest test 0 0
vlo lo 0 0}
    foreach cell {a b} {
        lappend lines [words_pwl $cell 5 10 [dict get $sequences $cell]]
        foreach bit {3 2 1 0} {
            set high [expr {([dict get $codes $cell] >> $bit) & 1}]
            lappend lines "vt$cell$bit t$cell$bit 0 [expr {$high ? "{vdd}" : 0}]"
        }
    }
    lappend lines {
xdut clk en test la1 la0 lb1 lb0 ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0
+ lo lo lo lo lo lo lo lo lo lo cmp pa_a pa_b
+ v18_a v14_a v10_a v06_a v18_b v14_b v10_b v06_b vdrv 0 mode_ladder
rla pa_a 0 50
cla pa_a 0 5p
rlb pa_b 0 50
clb pa_b 0 5p}
    set end [expr {10 * ([llength [dict get $sequences a]] + 1) + 1}]
    lappend lines ".tran 50p ${end}n" .control "set num_threads=1" run \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "let a_w1 = v(la1)" "let a_w0 = v(la0)" "let b_w1 = v(lb1)" "let b_w0 = v(lb0)"
    set columns {clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0}
    foreach cell {a b} {
        foreach gate $gates {
            lappend lines "let ${cell}_$gate = v(xdut.x$cell.xcore.$gate)"
            lappend columns ${cell}_$gate
        }
    }
    lappend lines "wrdata transitions.dat $columns" "rusage time" .endc .end
    return [join $lines \n]
}

proc model::columns {} {
    variable gates
    set columns {time clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0}
    foreach cell {a b} {
        foreach gate $gates {
            lappend columns ${cell}_$gate
        }
    }
    return $columns
}

# Transition parameters of both cells from their waveforms
proc model::transitions {data core} {
    variable codes
    set params [dict create]
    set delays [dict create]
    foreach cell {a b} {
        set params [dict merge $params [modelfit::edges $data $cell $core]]
        foreach item [measure::delay $data $cell] {
            dict set delays [dict get $item from][dict get $item to] $cell [dict get $item value]
        }
    }

    # one step a code for each transition from the pair of cells
    set low [dict get $codes a]
    set high [dict get $codes b]
    dict for {transition pair} $delays {
        if {![dict exists $pair a] || ![dict exists $pair b]} {
            error "transition $transition is missing in one cell"
        }
        set lsb [expr {([dict get $pair b] - [dict get $pair a]) / double($high - $low)}]
        foreach cell {a b} {
            set code [dict get $codes $cell]
            dict set params ${cell}_${transition}_d0 [expr {[dict get $pair $cell] - $lsb * $code}]
            dict set params ${cell}_${transition}_lsb $lsb
            dict set params ${cell}_${transition}_q 0.0
        }
    }
    return $params
}

# Detector parameters for a parameter file whose bench leaves the detector idle
proc model::idle_detector {} {
    return [dict create period_ps 20000 tau_ns 1000 xor_gain 0 xor_offset_v 0 sel_a_ps 0 \
                sel_b_ps 0 threshold_v 0 offset_v 0 noise_v 0 seed 1 ref_rise_d0 0 ref_fall_d0 0 \
                ref_rise_unit 0 ref_rise_q 0 ref_fall_unit 0 ref_fall_q 0]
}

proc model::write_params {file params comment} {
    set handle [open $file w]
    puts $handle "# $comment"
    dict for {name value} $params {
        puts $handle "$name $value"
    }
    close $handle
}

# The model through two level sequences in Icarus, at fixed codes; returns the waveform
# file and the run's log
proc model::simulate {dir paramfile levels_a levels_b code_a code_b} {
    variable root
    variable cpu
    set image [file join $dir model.vvp]
    set sources [list [file join $root model model_tb.sv] [file join $root model mode_ladder_model.sv]]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} log]} {
        error "iverilog failed: [string trim $log]"
    }
    set waves [file join $dir model.dat]
    file delete -force $waves
    set failed [catch {exec sh -c "exec /usr/bin/time -f 'cpu %U %S' vvp -n '$image' \
        +params='$paramfile' +waves='$waves' +transitions +levels_a=[join $levels_a {}] \
        +levels_b=[join $levels_b {}] +code_a=$code_a +code_b=$code_b 2>&1"} log]
    set handle [open [file join $dir model.log] w]
    puts $handle $log
    close $handle
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $log -> user system]} {
        error "no cpu time from vvp: [string range $log end-300 end]"
    }
    set cpu [expr {$cpu + $user + $system}]
    if {$failed || [regexp {FATAL|ERROR} $log]} {
        set messages [lsearch -all -inline -regexp [split $log \n] {FATAL|ERROR}]
        error "the model run failed: [string range [join $messages { }] 0 600]"
    }
    return [list $waves $log]
}

# Worst relative difference of the model's 10-90% times from the cells', in %. Each
# argument is a dict from cell (a, b) to that cell's 10-90% items. Returns the worst and
# the rows {cell from to cells model percent}.
proc model::compare {cells model} {
    set rows {}
    set worst ""
    foreach cell {a b} {
        foreach side {cells model} {
            if {![dict exists [set $side] $cell]} {
                error "the $side have no cell $cell"
            }
        }
        set reference [dict create]
        foreach item [dict get $cells $cell] {
            set key [dict get $item from][dict get $item to]
            if {[dict exists $reference $key]} {
                error "cell $cell runs $key twice"
            }
            if {![string is double -strict [dict get $item value]] || [dict get $item value] <= 0} {
                error "cell $cell $key: 10-90% time '[dict get $item value]' is not a number above 0"
            }
            dict set reference $key [dict get $item value]
        }
        set seen {}
        foreach item [dict get $model $cell] {
            set key [dict get $item from][dict get $item to]
            if {![dict exists $reference $key]} {
                error "the model runs $key in cell $cell and the cells do not"
            }
            if {$key in $seen} {
                error "the model runs $key twice in cell $cell"
            }
            lappend seen $key
            set value [dict get $item value]
            if {![string is double -strict $value]} {
                error "model cell $cell $key: 10-90% time '$value' is not a number"
            }
            set expected [dict get $reference $key]
            set percent [expr {100.0 * ($value - $expected) / $expected}]
            lappend rows [list $cell [dict get $item from] [dict get $item to] $expected $value $percent]
            if {$worst eq "" || abs($percent) > abs($worst)} {
                set worst $percent
            }
        }
        if {[llength $seen] != [dict size $reference]} {
            error "cell $cell: the model runs [llength $seen] transitions and the cells [dict size $reference]"
        }
    }
    return [list [expr {abs($worst)}] $rows]
}

# The same comparison from the two waveforms, each measured by the switching bench's
# own 10-90% time
proc model::agreement {cells model} {
    foreach cell {a b} {
        dict set measured $cell [measure::transition_time $cells $cell]
        dict set modelled $cell [measure::transition_time $model $cell]
    }
    return [compare $measured $modelled]
}

proc model::run {mode} {
    variable cpu
    variable codes
    variable sequences
    set dir [setting SIGNOFF_DIR]
    set vdrv [setting SIGNOFF_VDD]

    # core block runs
    set params [core $dir]
    set figures [core_figures $params]
    foreach name {p18 p14 p10 n10 n06} {
        puts [format "%s: threshold %.3f V, gate coupling into the pin %.2f pF off and %.2f pF on" $name \
                  [dict get $params ${name}_vt] [dict get $params ${name}_coupling_off_pf] \
                  [dict get $params ${name}_coupling_on_pf]]
    }
    puts [format "pin capacitance of the arrays %.2f pF" [dict get $params pa_pf]]
    puts "level_error_mv = [format %.2f [dict get $figures level_error_mv]]"
    puts "p18_ohm = [format %.3f [dict get $figures level_3_ohm]]"
    if {$mode eq "fit"} {
        puts "cpu_s = [format %.1f $cpu]"
        return
    }

    # both cells on transistors, then the transition fits
    set handle [open [file join $dir transitions.spice] w]
    puts $handle [cells_deck]
    close $handle
    ngspice $dir transitions.spice
    set cells [measure::read [file join $dir transitions.dat] [columns]]
    set params [dict merge $params [transitions $cells $params] [idle_detector]]
    set paramfile [file join $dir model.txt]
    write_params $paramfile $params "fitted by the model bench to the block runs and cells of this corner"

    # the model, and its 10-90% times against the cells'
    lassign [simulate $dir $paramfile [dict get $sequences a] [dict get $sequences b] \
                 [dict get $codes a] [dict get $codes b]] waves log
    set model [measure::read $waves {time clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0}]
    lassign [agreement $cells $model] worst rows

    # gate-timed delays against the placed ones
    set shift 0.0
    foreach line [split $log \n] {
        if {[regexp {50% at (\S+) ps from the gate edges, placed at (\S+) ps} $line -> own placed]} {
            set shift [expr {max($shift, abs($placed - $own))}]
        }
    }
    set steps {}
    dict for {name value} $params {
        if {[regexp {^a_\d\d_lsb$} $name]} {
            lappend steps $value
        }
    }
    puts "cell transition  cells 10-90%  model 10-90%  difference  step a code"
    foreach row $rows {
        lassign $row cell from to expected value percent
        puts [format "%s    %d->%d        %.4f ns     %.4f ns     %+6.1f%%     %.2f ps" $cell $from $to \
                  $expected $value $percent [dict get $params ${cell}_$from${to}_lsb]]
    }
    puts [format "step a code %.2f to %.2f ps over the twelve transitions" \
              [::tcl::mathfunc::min {*}$steps] [::tcl::mathfunc::max {*}$steps]]
    puts [format "largest distance of a 50%% crossing timed from the gate edges from the fitted delay: %.1f ps" $shift]
    puts "code_step_ps = [format %.3f [::tcl::mathfunc::min {*}$steps]]"
    puts "delay_shift_ps = [format %.2f $shift]"
    puts "transition_error_pct = [format %.2f $worst]"
    puts "cpu_s = [format %.1f $cpu]"
}

# With the argument fit the bench stops after the core's block runs and their figures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode ni {"" fit}} {
        puts stderr "model: unknown argument '$mode', expected none or fit"
        exit 1
    }
    if {[catch {model::run $mode} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
