# Phase detector back end tests
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] lib kit.tcl]

set root [pwd]
set cells [list [file join $root cells strongarm_comparator.spice] [file join $root cells phase_detector.spice]]
set work [check::workdir detector]
set corner tt
set vdd [dict get $kit::corners $corner vdd]
set period 20e-9

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no value for $name in the ngspice log"
    }
    return [dict get $figures $name]
}

proc run_deck {name text} {
    global work
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    return [check::figures [check::ngspice $deck]]
}

proc includes {} {
    global cells corner
    set text "[kit::header $corner]\n[kit::stdcells]\n"
    foreach cell $cells {
        append text ".include $cell\n"
    }
    return $text
}

# PA pin source for one cell: 0.6 to 1.8 V, rising in 100 ps and falling in 400 ps like
# the 0 to 3 toggle, its rising edge early by rise and its falling edge early by fall
# against the reference
proc pa_source {name node rise fall} {
    global period
    set delay [expr {1.2e-9 - $rise}]
    set width [expr {$period/2 - 0.25e-9 + $rise - $fall}]
    return "$name $node 0 pulse({v06} {vdd} $delay 100p 400p $width $period)"
}

# Test mode run, three periods averaged after one period to settle. The filter starts
# at the value the formula expects for the intended delays. The comparator is strobed
# twice.
proc toggle_run {name sel a_rise a_fall b_rise b_fall {start ""}} {
    global vdd period
    if {$sel} {
        set delay [expr {$b_rise + $b_fall}]
        set pa pa_b
    } else {
        set delay [expr {$a_rise + $a_fall}]
        set pa pa_a
    }
    if {$start eq ""} {
        set start [expr {$vdd*$delay/$period}]
    }
    set half [expr {$vdd/2}]
    set middle [expr {$vdd*2/3}]
    set text "detector $name
[includes]
vd vdrv 0 {vdd}
vground vss 0 0
vlow v06 0 {v06}
vtest test 0 {vdd}
vsel sel 0 [expr {$sel ? "{vdd}" : 0}]
vstrobe strobe 0 pulse(0 {vdd} 45n 50p 50p 9.9n 20n)
[pa_source vpa_a pa_a $a_rise $a_fall]
[pa_source vpa_b pa_b $b_rise $b_fall]
vsource_ref source_ref 0 pulse(0 {vdd} 1.3n 100p 100p [expr {$period/2 - 0.1e-9}] $period)
xbuffer_ref source_ref vss vss vdrv vdrv tap_ref sky130_fd_sc_hd__buf_2
cload_ref tap_ref 0 10f
xdut vdrv vss test sel strobe pa_a pa_b tap_ref cmp detector_core
.ic v(xdut.filtered)=$start
.tran 20p 81n
.control
set num_threads=1
run
meas tran xor_average avg v(xdut.xor_out) from=21n to=81n
meas tran cmp_level find v(cmp) at=80n
meas tran filtered_start find v(xdut.filtered) at=21n
meas tran filtered_end find v(xdut.filtered) at=80.9n
meas tran threshold_start find v(xdut.threshold) at=21n
meas tran threshold_end find v(xdut.threshold) at=80.9n
meas tran cell_rise trig v($pa) val=$middle rise=2 targ v(xdut.picked) val=$half rise=2
meas tran cell_fall trig v($pa) val=$middle fall=2 targ v(xdut.picked) val=$half fall=2
meas tran ref_rise trig v(tap_ref) val=$half rise=2 targ v(xdut.reference) val=$half rise=2
meas tran ref_fall trig v(tap_ref) val=$half fall=2 targ v(xdut.reference) val=$half fall=2
meas tran pulse_rise trig v(xdut.picked) val=$half rise=2 targ v(xdut.reference) val=$half rise=2
meas tran pulse_fall trig v(xdut.picked) val=$half fall=2 targ v(xdut.reference) val=$half fall=2
print xor_average cmp_level filtered_start filtered_end threshold_start threshold_end
print cell_rise cell_fall ref_rise ref_fall pulse_rise pulse_fall
.endc
.end"
    set figures [run_deck $name $text]
    dict set figures delay $delay
    # the XOR reads the pulses between its own inputs
    dict set figures expect [expr {$vdd*(abs([figure $figures pulse_rise]) + abs([figure $figures pulse_fall]))/$period}]
    return $figures
}

# selected cell early, then cell a nearer the lock with unequal edges
set early {}
set lock {}
check::case detector_xor_average_early_b {
    set ::early [toggle_run early_b 1 300e-12 250e-12 400e-12 400e-12]
    set average [figure $::early xor_average]
    set expect [figure $::early expect]
    puts "detector_xor_early_mv = [format %.3f [expr {$average*1e3}]] (formula [format %.3f [expr {$expect*1e3}]])"
    check::near "xor average, cell b 400 ps early" $average $expect [expr {0.15*$expect}]
}

check::case detector_xor_average_lock_a {
    set ::lock [toggle_run lock_a 0 300e-12 250e-12 400e-12 400e-12]
    set average [figure $::lock xor_average]
    set expect [figure $::lock expect]
    puts "detector_xor_lock_mv = [format %.3f [expr {$average*1e3}]] (formula [format %.3f [expr {$expect*1e3}]])"
    check::near "xor average, cell a 300 ps and 250 ps early" $average $expect [expr {0.15*$expect}]
}

# Selector match at three corners. Both cells get the same source in a run of their
# own and differ only in sel.
check::case detector_selector_match {
    foreach ::corner {tt ss_cold ff_hot} {
        set ::vdd [dict get $kit::corners $::corner vdd]
        set a [toggle_run match_a_$::corner 0 300e-12 250e-12 300e-12 250e-12]
        set b [toggle_run match_b_$::corner 1 300e-12 250e-12 300e-12 250e-12]
        foreach edge {rise fall} {
            set path_a [figure $a cell_$edge]
            set path_b [figure $b cell_$edge]
            set reference [figure $a ref_$edge]
            puts "detector_path_${edge}_ps $::corner a = [format %.2f [expr {$path_a*1e12}]]\
                  b = [format %.2f [expr {$path_b*1e12}]] ref = [format %.2f [expr {$reference*1e12}]]"
            check::near "$::corner selector $edge delay, b against a" [expr {$path_b*1e12}] [expr {$path_a*1e12}] 1.0
        }
    }
    set ::corner tt
    set ::vdd [dict get $kit::corners tt vdd]
}

# gain between the lock and the early run, per ps of pulse width at the XOR
check::case detector_xor_gain {
    if {[llength $::early] == 0 || [llength $::lock] == 0} {
        error "the xor runs did not finish"
    }
    set gain [expr {([figure $::early xor_average] - [figure $::lock xor_average])/([figure $::early expect] - [figure $::lock expect])}]
    puts "detector_xor_gain = [format %.3f $gain] (formula 1)"
    check::true {$gain > 0.5 && $gain < 1.5} "xor gain $gain against the formula"
}

# cell b 700 ps early on both edges, well above the 1/45 threshold
check::case detector_cmp_early {
    set early [toggle_run cmp_early_b 1 300e-12 250e-12 700e-12 700e-12]
    set level [figure $early cmp_level]
    check::true {$level > $::vdd/2} "cmp = $level V with cell b early, expected high"
}

check::case detector_cmp_late {
    set late [toggle_run late_a 0 150e-12 150e-12 400e-12 400e-12]
    set level [figure $late cmp_level]
    set drift [expr {[figure $late filtered_end] - [figure $late filtered_start]}]
    set common [expr {[figure $late threshold_end] - [figure $late threshold_start]}]
    puts "detector_xor_late_mv = [format %.3f [expr {[figure $late xor_average]*1e3}]] (formula [format %.3f [expr {[figure $late expect]*1e3}]])"
    puts "detector_filter_drift_late_uv = [format %.1f [expr {$drift*1e6}]] (threshold [format %.1f [expr {$common*1e6}]])"
    check::true {$level < $::vdd/2} "cmp = $level V with cell a late, expected low"
}

# Filter and threshold time constants near the operating level. The filter
# decays from 26 mV with the xor output low (PA pins and reference low), and the threshold
# rises to its final value after test goes high.
check::case detector_filter_tau {
    set start [expr {2*0.0072*$::vdd}]
    set text "detector filter settling
[includes]
vd vdrv 0 {vdd}
vground vss 0 0
vtest test 0 pulse(0 {vdd} 10n 100p 100p 1 2)
vsel sel 0 0
vstrobe strobe 0 0
vlow v06 0 {v06}
vpa_a pa_a 0 {v06}
vpa_b pa_b 0 {v06}
vtap_ref tap_ref 0 0
xdut vdrv vss test sel strobe pa_a pa_b tap_ref cmp detector_core
.ic v(xdut.filtered)=$start
.tran 2n 6.01u
.control
set num_threads=1
run
meas tran threshold_final find v(xdut.threshold) at=6.01u
let threshold_level = 0.632*threshold_final
meas tran filtered_cross when v(xdut.filtered)=[expr {$start*exp(-1)}]
meas tran threshold_cross when v(xdut.threshold)=\$&threshold_level
let filter_tau = filtered_cross
let threshold_tau = threshold_cross - 10.05n
print threshold_final filter_tau threshold_tau
.endc
.end"
    set figures [run_deck filter_tau $text]
    set filter [figure $figures filter_tau]
    set threshold [figure $figures threshold_tau]
    puts "detector_filter_tau_us = [format %.3f [expr {$filter*1e6}]]"
    puts "detector_threshold_tau_us = [format %.3f [expr {$threshold*1e6}]]"
    check::near "filter tau" [expr {$filter*1e6}] 1.0 0.2
    check::near "threshold tau against filter tau" [expr {$threshold*1e6}] [expr {$filter*1e6}] [expr {0.05*$filter*1e6}]
}

# Threshold in test mode, then supply current with test low while the PA pins sit at
# the 1.0 and 1.4 V levels, where an ungated slicer would conduct
check::case detector_threshold_and_test_off_current {
    set text "detector operating points
[includes]
vd vdrv 0 {vdd}
vground vss 0 0
vlow v06 0 {v06}
vtest test 0 {vdd}
vsel sel 0 0
vstrobe strobe 0 {vdd}
vpa_a pa_a 0 {vdd}
vpa_b pa_b 0 {vdd}
vtap_ref tap_ref 0 {vdd}
xdut vdrv vss test sel strobe pa_a pa_b tap_ref cmp detector_core
.control
set num_threads=1
op
let threshold_ratio = v(xdut.threshold)/v(vdrv)
let test_on_current = -i(vd)
print threshold_ratio test_on_current
alter vtest dc = 0
alter vpa_a dc = 1.0
alter vpa_b dc = 1.4
op
let off_high_current = abs(i(vd)) + abs(i(vlow)) + abs(i(vpa_a)) + abs(i(vpa_b))
let cmp_off_high = v(cmp)
print off_high_current cmp_off_high
alter vpa_a dc = 1.4
alter vpa_b dc = 1.0
alter vtap_ref dc = 0
alter vstrobe dc = 0
op
let off_low_current = abs(i(vd)) + abs(i(vlow)) + abs(i(vpa_a)) + abs(i(vpa_b))
let cmp_off_low = v(cmp)
print off_low_current cmp_off_low
.endc
.end"
    set figures [run_deck operating_points $text]
    set ratio [figure $figures threshold_ratio]
    set on [figure $figures test_on_current]
    set off [expr {max([figure $figures off_high_current], [figure $figures off_low_current])}]
    puts "detector_threshold_ratio = [format %.6f $ratio]"
    puts "detector_threshold_mv = [format %.3f [expr {$ratio*$::vdd*1e3}]]"
    puts "detector_test_on_current_ua = [format %.3f [expr {$on*1e6}]]"
    puts "detector_test_off_current_na = [format %.4f [expr {$off*1e9}]]"
    check::near "threshold ratio" $ratio [expr {1.0/45}] [expr {0.01/45}]
    # logic and slicer leakage only, against about 6 uA for the divider alone
    check::true {$off < 100e-9} "current with test low is [expr {$off*1e9}] nA, expected leakage only (under 100 nA)"
    check::true {$on > 3e-6} "supply current in test mode is [expr {$on*1e6}] uA, the divider should draw about 6 uA"
    foreach name {cmp_off_high cmp_off_low} {
        check::true {[figure $figures $name] < 0.1} "$name = [figure $figures $name] V, the comparator output must be cleared"
    }
}

check::summary
