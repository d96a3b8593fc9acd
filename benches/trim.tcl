#!/usr/bin/env tclsh
# Trim bench: characterise both cells and the reference on transistors, fit the
# detector model, run the search on it in Icarus, then measure the skew of all
# twelve transitions on transistors at the codes it found. The sessions of a sample
# differ only in source values, so the seed gives the same mismatch draw in each.

set here [file dirname [file normalize [info script]]]
source [file join $here trim_fit.tcl]
source [file join $here skew.tcl]
source [file join $here .. model search.tcl]
source [file join $here words.tcl]

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period_ps 20000.0
    # comparator input differences tried around the threshold, volts
    variable steps {-0.010 -0.004 -0.0015 0 0.0015 0.004 0.010}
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

# Level words of both cells: 0 1 2 3 0 to exercise every driver once, then the measured
# sequence 0 1 2 3 0 2 0 3 1 3 2 1 0; the whole run twice, the second from 200 ns
proc trim::words {} {
    set sequence {0 0 1 2 3 0 0 1 2 3 0 2 0 3 1 3 2 1 0 0}
    return [words_pwl a 5 10 [concat $sequence $sequence]]
}

# Settings a session may change; codes and centres come in three time segments
proc trim::defaults {} {
    return [dict create code_a0 8 code_a1 8 code_a2 8 code_b0 8 code_b1 8 code_b2 8 \
                centre0 0 centre1 0 centre2 0 first 50n second 100n test_on 1 clock_on 1 \
                strobe_on 0 rforce 1e12 vthreshold 0]
}

proc trim::segments {name bit} {
    set low "{vdd*bit(${name}0,$bit)}"
    set middle "{vdd*bit(${name}1,$bit)}"
    set high "{vdd*bit(${name}2,$bit)}"
    return "pwl(0 $low {first} $low {first+0.1n} $middle {second} $middle {second+0.1n} $high)"
}

# The netlist of one session. The settings only change source values, so every
# session of a sample draws the same mismatch.
proc trim::netlist {offset settings} {
    variable root
    variable steps
    set settings [dict merge [defaults] $settings]
    set lines [list "mode-ladder trim bench" \
        ".include [setting SIGNOFF_HEADER]" \
        ".include [setting SIGNOFF_NETLIST]" \
        ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include [file join $root cells switching_cell.spice]" \
        [top $offset]]
    set parameters ".param"
    dict for {name value} $settings {
        append parameters " $name=$value"
    }
    lappend lines $parameters ".options method=gear klu rshunt=1e12" \
        ".func bit(c,n) {floor(c/pow(2,n)) - 2*floor(c/pow(2,n+1))}"
    lappend lines {
* rails: driver rail 0.1 ohm and 1 nF, levels 0.2 ohm and 200 pF a pin
vdrvs rdrv 0 {vdd}
rdrv rdrv vdrv 0.1
cdrv vdrv 0 1n
v18s r18 0 {vdd}
v14s r14 0 {v14}
v10s r10 0 {v10}
v06s r06 0 {v06}
r18a r18 v18_a 0.2
r14a r14 v14_a 0.2
r10a r10 v10_a 0.2
r06a r06 v06_a 0.2
r18b r18 v18_b 0.2
r14b r14 v14_b 0.2
r10b r10 v10_b 0.2
r06b r06 v06_b 0.2
c18a v18_a 0 200p
c14a v14_a 0 200p
c10a v10_a 0 200p
c06a v06_a 0 200p
c18b v18_b 0 200p
c14b v14_b 0 200p
c10b v10_b 0 200p
c06b v06_b 0 200p

* clock, strobe and level words through kit buffers
vlog vlogic 0 {vdd}
vclk clks 0 pulse(0 {vdd*clock_on} 10n 50p 50p 4.95n 10n)
vstb stbs 0 pulse(0 {vdd*strobe_on} 13n 50p 50p 4.9n 10n)}
    lappend lines [words]
    if {$offset ne ""} {
        foreach cell {a b} {
            set start [expr {10000 + ($cell eq [lindex $offset 0] ? [lindex $offset 1] : 0)}]
            lappend lines "vclk_$cell clks_$cell 0 pulse(0 {vdd*clock_on} ${start}p 50p 50p 4.95n 10n)" \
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

* static pins; sel picks cell b from 55 to 80 ns of every 60 ns
ven en 0 {vdd}
vtest test 0 {vdd*test_on}
vsel sel 0 pulse(0 {vdd} 55n 0.1n 0.1n 24.8n 60n)}
    foreach {cell pins} {a {ta3 ta2 ta1 ta0} b {tb3 tb2 tb1 tb0}} {
        foreach pin $pins bit {3 2 1 0} {
            lappend lines "v$pin $pin 0 [segments code_$cell $bit]"
        }
    }
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend lines "vc$bit c$bit 0 [segments centre $bit]"
    }
    # comparator inputs held by the testbench: step k from 10k to 10k+10 ns
    set points "0 {vthreshold+[lindex $steps 0]}"
    for {set k 1} {$k < [llength $steps]} {incr k} {
        set t [expr {10 * ($k + 1)}]
        append points " ${t}n {vthreshold+[lindex $steps $k-1]} $t.1n {vthreshold+[lindex $steps $k]}"
    }
    lappend lines "vff ff 0 pwl($points)" \
        "rff ff xdut.xpd.xcore.filtered {rforce}" \
        "vft ft 0 {vthreshold}" \
        "rft ft xdut.xpd.xcore.threshold {rforce}"
    lappend lines {
xdut clk en test la1 la0 lb1 lb0 ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0
+ sel strobe c7 c6 c5 c4 c3 c2 c1 c0 cmp pa_a pa_b
+ v18_a v14_a v10_a v06_a v18_b v14_b v10_b v06_b vdrv 0 mode_ladder

rla pa_a 0 50
cla pa_a 0 5p
rlb pa_b 0 50
clb pa_b 0 5p
}
    return [join $lines \n]
}

# One ngspice session: the shared netlist with its settings and one transient
proc trim::session {name offset settings length control} {
    variable cpu
    set dir [setting SIGNOFF_DIR]
    set deck [file join $dir $name.spice]
    set handle [open $deck w]
    puts $handle [netlist $offset $settings]
    puts $handle ".tran 50p $length"
    puts $handle ".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=10"
    puts $handle $control
    puts $handle ".endc\n.end"
    close $handle

    set log [file join $dir $name.log]
    set failed [catch {exec sh -c "cd '$dir' && /usr/bin/time -f 'cpu %U %S' ngspice -b '$name.spice' > '$name.log' 2>&1"} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp {cpu ([0-9.]+) ([0-9.]+)} $text -> user system]} {
        set cpu [expr {$cpu + $user + $system}]
    }
    if {$failed} {
        error "ngspice session $name failed: $message (see $log)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|no such vector|not available} $line]} {
            error "ngspice session $name: $line (see $log)"
        }
    }
    return $text
}

# Test-mode writes of the taps, the XOR output and the threshold
proc trim::toggle_control {name} {
    return "let tap_ref = v(xdut.xpd.tap_ref)\nlet xor = v(xdut.xpd.xcore.xor_out)
wrdata $name.dat clk vdrv pa_a pa_b tap_ref xor
let threshold = v(xdut.xpd.xcore.threshold)\nprint threshold\[0\]"
}

proc trim::data {file columns} {
    set data [measure::read [file join [setting SIGNOFF_DIR] $file] $columns]
    # node vectors are written with their hierarchy
    foreach {from to} {pa_a tap_a pa_b tap_b} {
        if {[dict exists $data $from]} {
            dict set data $to [dict get $data $from]
        }
    }
    return $data
}

# Centre whose reference meets cell a at code 8 with the given rise plus fall delay
proc trim::centre_for {params target} {
    set best 0
    set error Inf
    for {set centre 0} {$centre < 256} {incr centre} {
        set total 0.0
        foreach edge {rise fall} {
            set reference [expr {[dict get $params ref_${edge}_d0] + [dict get $params ref_${edge}_unit] * $centre
                                 + [dict get $params ref_${edge}_q] * $centre * $centre}]
            set cell [expr {[dict get $params cell_a_${edge}_d0] + [dict get $params cell_a_${edge}_lsb] * 8
                            + [dict get $params cell_a_${edge}_q] * 64}]
            set total [expr {$total + $reference - $cell}]
        }
        if {abs($total - $target) < $error} {
            set error [expr {abs($total - $target)}]
            set best $centre
        }
    }
    return $best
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

proc trim::run {} {
    variable period_ps
    variable steps
    variable cpu
    global env

    set dir [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set seed [setting SIGNOFF_SEED]
    set offset ""
    if {[info exists env(TRIM_CLOCK_OFFSET)]} {
        set offset $env(TRIM_CLOCK_OFFSET)
    }
    set columns {time clk vdrv pa_a pa_b tap_ref xor}

    # delays against code and centre: codes 0, 8 and 15 with centres 0, 128 and 255,
    # 50 ns each, read on the two edges after the floating bank plates have settled
    set segments {0 0 0 1 8 128 2 15 255}
    set settings {code_a0 0 code_b0 0 centre0 0 code_a1 8 code_b1 8 centre1 128
                  code_a2 15 code_b2 15 centre2 255 first 50n second 100n}
    set log [session characterise $offset $settings 151n [toggle_control characterise]]
    if {![regexp {threshold\[0\]\s*=\s*([-+0-9.eE]+)} $log -> threshold]} {
        error "no threshold in the characterisation log"
    }
    set data [data characterise.dat $columns]
    foreach {segment code centre} $segments {
        set start [expr {(50 * $segment + 25) * 1e-9}]
        foreach node {tap_a tap_b tap_ref} {
            set delays [trimfit::edge_delays $data $node $start [expr {$start + 20e-9}]]
            foreach edge {rise fall} {
                lappend points($node,$edge) [list [expr {$node eq "tap_ref" ? $centre : $code}] \
                                                 [dict get $delays $edge]]
            }
        }
    }
    set params [dict create vdrv $vdd period_ps $period_ps tau_ns 1000 xor_offset_v 0 \
                    threshold_v $threshold noise_v 0.0003 seed $seed]
    foreach {node name} {tap_a cell_a tap_b cell_b tap_ref ref} {
        foreach edge {rise fall} {
            lassign [trimfit::quadratic $points($node,$edge)] d0 slope q
            dict set params ${name}_${edge}_d0 $d0
            dict set params ${name}_${edge}_[expr {$node eq "tap_ref" ? "unit" : "lsb"}] $slope
            dict set params ${name}_${edge}_q $q
        }
    }

    # XOR averages near the lock point through both selector paths: two centres of
    # 60 ns each from 20 ns, sel on cell a from 15 to 35 ns and on cell b from 40 to 60 ns
    # of each. The first 20 ns are left to the edges after the operating point, and the
    # window of cell b starts 5 ns after sel moves to leave out the selector's glitch.
    set near [centre_for $params 200]
    set far [centre_for $params 340]
    set settings [list centre0 $near centre1 $near centre2 $far first 20n second 80n]
    session detector $offset $settings 141n [toggle_control detector]
    set data [data detector.dat $columns]
    set xor_points {}
    foreach segment {0 1} {
        set base [expr {20e-9 + 60e-9 * $segment}]
        foreach node {tap_a tap_b tap_ref} {
            set measured($node) [trimfit::edge_delays $data $node [expr {$base + 15e-9}] [expr {$base + 59e-9}]]
        }
        foreach {cell start} {a 15e-9 b 40e-9} {
            set rise [expr {[dict get $measured(tap_ref) rise] - [dict get $measured(tap_$cell) rise]}]
            set fall [expr {[dict get $measured(tap_ref) fall] - [dict get $measured(tap_$cell) fall]}]
            set from [expr {$base + $start}]
            lappend xor_points [list $cell $rise $fall [average $data xor $from [expr {$from + 20e-9}]]]
        }
    }

    # comparator decisions with its inputs held around the threshold, clock stopped
    set settings [list clock_on 0 strobe_on 1 rforce 1k vthreshold $threshold]
    set control ""
    set k 0
    foreach step $steps {
        incr k
        append control "meas tran decision$k find v(cmp) at=[expr {10 * $k + 9}]n\n"
    }
    set log [session comparator $offset $settings [expr {10 * [llength $steps] + 11}]n $control]
    set decisions {}
    set k 0
    foreach step $steps {
        incr k
        if {![regexp "decision$k\\s*=\\s*(\[-+0-9.eE\]+)" $log -> level]} {
            error "no comparator decision at [expr {$step * 1e3}] mV"
        }
        lappend decisions [list $step [expr {$level > $vdd / 2.0}]]
    }
    dict set params offset_v [trimfit::offset $decisions]
    set params [dict merge $params [trimfit::xor_fit $xor_points $vdd $period_ps]]
    set paramfile [file join $dir model.txt]
    set handle [open $paramfile w]
    puts $handle "# fitted to the transistor runs of this corner and sample"
    dict for {name value} $params {
        puts $handle "$name $value"
    }
    close $handle

    # search on the model
    set found [search::run $paramfile [file join $dir search]]
    set code_a [dict get $found code_a]
    set code_b [dict get $found code_b]
    set centre [dict get $found centre]

    # skew of all twelve transitions at mid codes, then from 202 ns at the codes found;
    # the second half is left out when the codes found are the mid codes
    set settings [list test_on 0 code_a0 8 code_b0 8 code_a1 $code_a code_b1 $code_b \
                      code_a2 $code_a code_b2 $code_b first 202n second 404n]
    set halves [expr {$code_a == 8 && $code_b == 8 ? 1 : 2}]
    set control "let a_w1 = v(la1)\nlet a_w0 = v(la0)\nlet b_w1 = v(lb1)\nlet b_w0 = v(lb0)
wrdata skew.dat clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0"
    session skew $offset $settings [expr {$halves == 1 ? "203n" : "404n"}] $control
    set data [measure::read [file join $dir skew.dat] {time clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0}]
    set result(before) [skew::offsets [measure::between $data 65e-9 202e-9]]
    set result(after) $result(before)
    if {$halves == 2} {
        set result(after) [skew::offsets [measure::between $data 265e-9 404e-9]]
    }
    foreach name {before after} {
        puts "skew $name, t_b - t_a per transition in ps: [lmap v [dict get $result($name) skews] {format %.1f $v}]"
    }

    foreach cell {a b} {
        puts [format "cell %s trim node: %.1f ps a code on the rise, %.1f ps on the fall" $cell \
                  [dict get $params cell_${cell}_rise_lsb] [dict get $params cell_${cell}_fall_lsb]]
    }
    puts [format "comparator offset %.2f mV, XOR gain %.3f, selector paths a %.1f ps and b %.1f ps" \
              [expr {[dict get $params offset_v] * 1e3}] [dict get $params xor_gain] \
              [dict get $params sel_a_ps] [dict get $params sel_b_ps]]
    puts "skew_after_ps = [format %.2f [dict get $result(after) worst]]"
    puts "skew_before_ps = [format %.2f [dict get $result(before) worst]]"
    puts "code_a = $code_a"
    puts "code_b = $code_b"
    puts "centre = $centre"
    puts "clipped = [dict get $found clipped]"
    puts "cpu_s = [format %.1f $cpu]"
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
