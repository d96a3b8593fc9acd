# StrongARM comparator tests
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] lib kit.tcl]

set root [pwd]
set cell [file join $root cells strongarm_comparator.spice]
set work [check::workdir comparator]

# one decision per 10 ns clock period: common mode and sign of inp - inn
set period 10e-9
set steps {{13e-3 1} {13e-3 -1} {5e-3 -1} {5e-3 1} {25e-3 1} {25e-3 -1}}
set step_mv 0.5

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no value for $name in the ngspice log"
    }
    return [dict get $figures $name]
}

# piecewise-linear input, new value 1 ns into each clock-low phase
proc input_pwl {side} {
    global steps period step_mv
    set points {}
    set index 0
    foreach step $steps {
        lassign $step common sign
        set value [expr {$common + $side*$sign*$step_mv*1e-3/2}]
        if {$index == 0} {
            lappend points 0 $value
        } else {
            set start [expr {$index*$period + 1e-9}]
            lappend points $start [lindex $points end] [expr {$start + 0.1e-9}] $value
        }
        incr index
    }
    return "pwl($points)"
}

# transient deck; swap puts inp on the inn pin
proc decision_deck {name corner swap} {
    global work cell steps period
    set count [llength $steps]
    set half [expr {[dict get $kit::corners $corner vdd]/2}]
    set pins [expr {$swap ? "inn inp" : "inp inn"}]
    set text "comparator decisions, $corner
[kit::header $corner]
.include $cell
vd vdrv 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n $period)
vp inp 0 [input_pwl 1]
vn inn 0 [input_pwl -1]
xc vdrv 0 clk $pins out vdrv strongarm_comparator
cload out 0 5f
.tran 10p [expr {$count*$period}]
.control
set num_threads=1
run
"
    for {set k 0} {$k < $count} {incr k} {
        append text "meas tran decision_$k find v(out) at=[expr {($k+1)*$period - 0.5e-9}]\nprint decision_$k\n"
    }
    append text "meas tran settle trig v(clk) val=$half rise=2 targ v(out) val=$half fall=1
meas tran integrate_op trig v(clk) val=$half rise=1 targ v(xc.op) val=0.2 rise=1
meas tran integrate_on trig v(clk) val=$half rise=1 targ v(xc.on) val=0.2 rise=1
meas tran supply_high max v(vdrv)
print settle integrate_op integrate_on supply_high
.endc
.end
"
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    return [check::figures [check::ngspice $deck]]
}

# decisions as 0/1, after checking that every one was measured
proc decisions {figures} {
    global steps
    set supply [figure $figures supply_high]
    set bits {}
    for {set k 0} {$k < [llength $steps]} {incr k} {
        set level [figure $figures decision_$k]
        lappend bits [expr {$level > $supply/2 ? 1 : 0}]
    }
    return $bits
}

proc expected_bits {} {
    global steps
    set bits {}
    foreach step $steps {
        lappend bits [expr {[lindex $step 1] > 0 ? 1 : 0}]
    }
    return $bits
}

# decisions at tt, also the base for the swap and noise cases
set tt_figures {}
check::case comparator_decisions_tt {
    set ::tt_figures [decision_deck decisions_tt tt 0]
    set got [decisions $::tt_figures]
    check::true {$got eq [expected_bits]} "decisions at tt: $got, expected [expected_bits] for 13, 5, 25 mV common mode at +-0.5 mV"
    puts "comparator_decision_time_ns = [format %.3f [expr {[figure $::tt_figures settle]*1e9}]]"
}

check::case comparator_decisions_ss_cold {
    set got [decisions [decision_deck decisions_ss_cold ss_cold 0]]
    check::true {$got eq [expected_bits]} "decisions at ss_cold: $got, expected [expected_bits]"
}

check::case comparator_decisions_ff_hot {
    set got [decisions [decision_deck decisions_ff_hot ff_hot 0]]
    check::true {$got eq [expected_bits]} "decisions at ff_hot: $got, expected [expected_bits]"
}

# inputs swapped on the pins: every decision must flip
check::case comparator_swap_flips {
    set got [decisions [decision_deck decisions_swapped tt 1]]
    set flipped {}
    foreach bit [expected_bits] {
        lappend flipped [expr {1 - $bit}]
    }
    check::true {$got eq $flipped} "swapped inputs gave $got, expected $flipped"
}

# Output cleared outside test mode: a decision of 1, then enable falls with the clock
# low, and the output must fall and stay low through two more clocks with a 1 input
check::case comparator_cleared {
    set text "comparator cleared by enable
[kit::header tt]
.include $::cell
vd vdrv 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vp inp 0 13.25m
vn inn 0 12.75m
ven enable 0 pwl(0 {vdd} 11n {vdd} 11.1n 0)
xc vdrv 0 clk inp inn out enable strongarm_comparator
cload out 0 5f
.tran 10p 40n
.control
set num_threads=1
run
meas tran set_level find v(out) at=10.5n
meas tran cleared_level find v(out) at=13n
meas tran held_max max v(out) from=13n to=40n
print set_level cleared_level held_max
.endc
.end
"
    set deck [file join $::work cleared.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set figures [check::figures [check::ngspice $deck]]
    set high [expr {[dict get $kit::corners tt vdd] / 2}]
    check::true {[figure $figures set_level] > $high} "the decision before the clear is [figure $figures set_level] V, not 1"
    check::true {[figure $figures cleared_level] < 0.1} "out is [figure $figures cleared_level] V 1.9 ns after enable falls"
    check::true {[figure $figures held_max] < 0.1} "out rises to [figure $figures held_max] V while enable is low"
}

# Input pair noise, an estimate: the tail and the pair lines are taken from the
# cell, biased as in evaluation (tail on, xp and xn held at 0.3 V, midway through
# the integration), and the input noise is integrated up to 1/(2 T), where T
# runs from the clock edge until op or on reaches 0.2 V.
check::case comparator_noise_estimate {
    if {[llength $::tt_figures] == 0} {
        error "no tt transient to take the integration time from"
    }
    set integrate [expr {min([figure $::tt_figures integrate_op], [figure $::tt_figures integrate_on])}]
    check::true {$integrate > 50e-12 && $integrate < 5e-9} "integration time $integrate s is outside 50 ps to 5 ns"
    set bandwidth [expr {1.0/(2*$integrate)}]

    set handle [open $::cell]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^x(tail|in_p|in_n)\s} $line]} {
            lappend lines $line
        }
    }
    close $handle
    check::true {[llength $lines] == 3} "expected the tail and two input devices in the cell, found [llength $lines]"

    set deck [file join $::work noise.sp]
    set handle [open $deck w]
    puts $handle "input pair noise in evaluation bias
[kit::header tt]
vd vdrv 0 {vdd}
vground vss 0 0
vclock clk_b 0 0
vcommon inn 0 13m
vin inp inn dc 0 ac 1
vhold hold 0 0.3
[join $lines \n]
rhold_p xp hold 1k noisy=0
rhold_n xn hold 1k noisy=0
.control
set num_threads=1
noise v(xp,xn) vin dec 20 1e4 $bandwidth
print inoise_total
.endc
.end"
    close $handle
    set log [check::ngspice $deck]
    if {![regexp {inoise_total\s*=\s*([-+0-9.eE]+)} $log -> noise]} {
        error "no inoise_total in the noise log"
    }
    check::true {$noise > 0} "input noise $noise is not positive"
    puts "comparator_integration_ps = [format %.0f [expr {$integrate*1e12}]]"
    puts "comparator_noise_bandwidth_mhz = [format %.0f [expr {$bandwidth*1e-6}]]"
    puts "comparator_noise_uv = [format %.1f [expr {$noise*1e6}]]"
}

check::summary
