#!/usr/bin/env tclsh
# Trim bench: characterise both cells and the reference on transistors, fit the
# detector model, run the search on it in Icarus, then measure the skew of all
# twelve transitions on transistors at the codes it found. Every ngspice run of a
# sample uses one netlist, so the seed gives the same mismatch draw in each.

set here [file dirname [file normalize [info script]]]
source [file join $here trim_fit.tcl]
source [file join $here skew.tcl]
source [file join $here .. model search.tcl]

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period_ps 20000.0
    # comparator input differences tried around the threshold, volts
    variable steps {-0.006 -0.002 0 0.002 0.006}
    variable cpu 0.0
}

proc trim::setting {name} {
    global env
    if {![info exists env($name)]} {
        error "$name is not set"
    }
    return $env($name)
}

# Top netlist, with a test-only clock delay on one cell when offset is {cell ps}
proc trim::top {offset} {
    variable root
    set handle [open [file join $root cells mode_ladder.spice]]
    set text [read $handle]
    close $handle
    if {$offset eq ""} {
        return ".include [file join $root cells mode_ladder.spice]"
    }
    lassign $offset cell picoseconds
    if {$cell ni {a b}} {
        error "clock offset cell must be a or b, not '$cell'"
    }
    # ideal delay line behind a buffer, so the clock pin sees no extra load
    set delay "e_late clk_unloaded 0 clk 0 1\nt_late clk_unloaded 0 clk_late 0 z0=50 td=${picoseconds}p\nr_late clk_late 0 50"
    if {![regsub -line "^x$cell clk " $text "x$cell clk_late " text]} {
        error "no instance x$cell in mode_ladder"
    }
    regsub -line {^\.ends mode_ladder} $text "$delay\n.ends mode_ladder" text
    return $text
}

# The netlist every run of the sample shares
proc trim::netlist {offset} {
    variable root
    set lines [list "mode-ladder trim bench" \
        ".include [setting SIGNOFF_HEADER]" \
        ".include [setting SIGNOFF_NETLIST]" \
        ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include [file join $root cells switching_cell.spice]" \
        [top $offset]]
    lappend lines {
.param code_a=8 code_b=8 centre=0 test_on=1 clock_on=1 strobe_on=0 rforce=1e12 vfilter=0 vthreshold=0
.options method=gear klu
.func bit(c,n) {floor(c/pow(2,n)) - 2*floor(c/pow(2,n+1))}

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

* clock, strobe and the level words of both cells: 0 1 2 3 0 to exercise every driver once,
* then the measured sequence 0 1 2 3 0 2 0 3 1 3 2 1 0 from the edge at 70 ns. The first
* edge of each driver after the operating point is left out, because the floating plates
* of its off bank units start away from their switching level.
vlog vlogic 0 {vdd}
vclk clks 0 pulse(0 {vdd*clock_on} 10n 50p 50p 4.95n 10n)
vstb stbs 0 pulse(0 {vdd*strobe_on} 13n 50p 50p 2n 10n)
va1 wa1 0 pwl(0 0 35n 0 35.1n 1 55n 1 55.1n 0 85n 0 85.1n 1 105n 1 105.1n 0 115n 0 115.1n 1 125n
+ 1 125.1n 0 135n 0 135.1n 1 145n 1 145.1n 0 155n 0 155.1n 1 175n 1 175.1n 0)
va0 wa0 0 pwl(0 0 25n 0 25.1n 1 35n 1 35.1n 0 45n 0 45.1n 1 55n 1 55.1n 0 75n 0 75.1n 1 85n 1
+ 85.1n 0 95n 0 95.1n 1 105n 1 105.1n 0 135n 0 135.1n 1 165n 1 165.1n 0 175n 0 175.1n 1 185n 1
+ 185.1n 0)
bw1 sw1 0 v=v(wa1)*v(vlogic)
bw0 sw0 0 v=v(wa0)*v(vlogic)
xbclk clks 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
xbstb stbs 0 0 vlogic vlogic strobe sky130_fd_sc_hd__buf_2
xba1 sw1 0 0 vlogic vlogic la1 sky130_fd_sc_hd__buf_2
xba0 sw0 0 0 vlogic vlogic la0 sky130_fd_sc_hd__buf_2
xbb1 sw1 0 0 vlogic vlogic lb1 sky130_fd_sc_hd__buf_2
xbb0 sw0 0 0 vlogic vlogic lb0 sky130_fd_sc_hd__buf_2

* static pins; sel moves from cell a to cell b at 40 ns
ven en 0 {vdd}
vtest test 0 {vdd*test_on}
vsel sel 0 pwl(0 0 40n 0 40.1n {vdd})
vta3 ta3 0 {vdd*bit(code_a,3)}
vta2 ta2 0 {vdd*bit(code_a,2)}
vta1 ta1 0 {vdd*bit(code_a,1)}
vta0 ta0 0 {vdd*bit(code_a,0)}
vtb3 tb3 0 {vdd*bit(code_b,3)}
vtb2 tb2 0 {vdd*bit(code_b,2)}
vtb1 tb1 0 {vdd*bit(code_b,1)}
vtb0 tb0 0 {vdd*bit(code_b,0)}
vc7 c7 0 {vdd*bit(centre,7)}
vc6 c6 0 {vdd*bit(centre,6)}
vc5 c5 0 {vdd*bit(centre,5)}
vc4 c4 0 {vdd*bit(centre,4)}
vc3 c3 0 {vdd*bit(centre,3)}
vc2 c2 0 {vdd*bit(centre,2)}
vc1 c1 0 {vdd*bit(centre,1)}
vc0 c0 0 {vdd*bit(centre,0)}

* comparator characterisation: the testbench holds both comparator inputs
vff ff 0 {vfilter}
rff ff xdut.xpd.xcore.filtered {rforce}
vft ft 0 {vthreshold}
rft ft xdut.xpd.xcore.threshold {rforce}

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

# One ngspice session on the shared netlist with its own control block
proc trim::session {name offset control} {
    variable cpu
    set dir [setting SIGNOFF_DIR]
    set deck [file join $dir $name.spice]
    set handle [open $deck w]
    puts $handle [netlist $offset]
    puts $handle ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7"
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

proc trim::tran {length} {
    return "reset\ntran 50p $length"
}

# Test-mode runs at the given codes and centres, writing taps and the XOR output
proc trim::toggle_runs {prefix runs length} {
    set control ""
    foreach {run code centre} $runs {
        append control "alterparam code_a=$code\nalterparam code_b=$code\nalterparam centre=$centre\n"
        append control "alterparam test_on=1\n[tran $length]\n"
        append control "let tap_ref = v(xdut.xpd.tap_ref)\nlet xor = v(xdut.xpd.xcore.xor_out)\n"
        append control "wrdata $prefix$run.dat clk vdrv xdut.tap_a xdut.tap_b tap_ref xor\n"
        append control "let threshold$run = v(xdut.xpd.xcore.threshold)\nprint threshold${run}\[0\]\n"
    }
    return $control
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

proc trim::data {file columns} {
    set data [measure::read [file join [setting SIGNOFF_DIR] $file] $columns]
    # node vectors are written with their hierarchy
    foreach {from to} {xdut.tap_a tap_a xdut.tap_b tap_b} {
        if {[dict exists $data $from]} {
            dict set data $to [dict get $data $from]
        }
    }
    return $data
}

# Rows of the data from time start on
proc trim::after {data start} {
    set first [lsearch -sorted -real -bisect [measure::column $data time] $start]
    set result {}
    dict for {name values} $data {
        dict set result $name [lrange $values [expr {max($first, 0)}] end]
    }
    return $result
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

    # delays against code and centre
    set runs {0 0 0 1 8 128 2 15 255}
    set log [session characterise $offset [toggle_runs char $runs 52n]]
    if {![regexp {threshold1\[0\]\s*=\s*([-+0-9.eE]+)} $log -> threshold]} {
        error "no threshold in the characterisation log"
    }
    set columns {time clk vdrv xdut.tap_a xdut.tap_b tap_ref xor}
    foreach {run code centre} $runs {
        set data [data char$run.dat $columns]
        foreach node {tap_a tap_b tap_ref} {
            set delays [trimfit::edge_delays $data $node 15e-9 52e-9]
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

    # XOR averages near the lock point through both selector paths, then the
    # comparator's decisions with its inputs held around the threshold
    set runs [list 3 8 [centre_for $params 100] 4 8 [centre_for $params 200]]
    set control [toggle_runs xor $runs 66n]
    set k 0
    foreach step $steps {
        append control "alterparam test_on=1\nalterparam clock_on=0\nalterparam strobe_on=1\nalterparam rforce=1k\n"
        append control "alterparam vthreshold=$threshold\nalterparam vfilter=[expr {$threshold + $step}]\n"
        append control "[tran 26n]\nmeas tran decision$k find v(cmp) at=25n\n"
        incr k
    }
    set log [session detector $offset $control]
    set xor_points {}
    foreach {run code centre} $runs {
        set data [data xor$run.dat $columns]
        foreach node {tap_a tap_b tap_ref} {
            set measured($node) [trimfit::edge_delays $data $node 15e-9 66e-9]
        }
        # sel is on cell a from 20 to 40 ns and on cell b from 40 ns; the window of cell b
        # starts at 45 ns to leave out the selector's own glitch as sel changes
        foreach {cell start} {a 20e-9 b 45e-9} {
            set rise [expr {[dict get $measured(tap_ref) rise] - [dict get $measured(tap_$cell) rise]}]
            set fall [expr {[dict get $measured(tap_ref) fall] - [dict get $measured(tap_$cell) fall]}]
            lappend xor_points [list $cell $rise $fall [average $data xor $start [expr {$start + 20e-9}]]]
        }
    }
    set decisions {}
    set k 0
    foreach step $steps {
        if {![regexp "decision$k\\s*=\\s*(\[-+0-9.eE\]+)" $log -> level]} {
            error "no comparator decision at [expr {$step * 1e3}] mV"
        }
        lappend decisions [list $step [expr {$level > $vdd / 2.0}]]
        incr k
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

    # skew of all twelve transitions before and after trim
    set control ""
    foreach {name a b} [list before 8 8 after $code_a $code_b] {
        append control "alterparam test_on=0\nalterparam clock_on=1\nalterparam strobe_on=0\nalterparam rforce=1e12\n"
        append control "alterparam code_a=$a\nalterparam code_b=$b\n"
        append control "[tran 202n]\n"
        append control "let a_w1 = v(la1)\nlet a_w0 = v(la0)\nlet b_w1 = v(lb1)\nlet b_w0 = v(lb0)\n"
        append control "wrdata skew_$name.dat clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0\n"
    }
    session skew $offset $control
    foreach name {before after} {
        set data [measure::read [file join $dir skew_$name.dat] {time clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0}]
        set result($name) [skew::offsets [after $data 65e-9]]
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

if {[catch trim::run message]} {
    puts stderr "trim: $message"
    exit 1
}
