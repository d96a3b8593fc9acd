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

# Cell tap source whose rising edge comes early by rise and falling edge by fall,
# against the reference tap. The edges pass a kit buffer into 10 fF, close to a trim node.
proc tap_source {name node rise fall} {
    global period
    set delay [expr {1.2e-9 - $rise}]
    set width [expr {$period/2 - 0.1e-9 + $rise - $fall}]
    return "$name $node 0 pulse(0 {vdd} $delay 100p 100p $width $period)"
}

# Test mode run, three periods averaged after one period to settle. The filter
# starts at the value the formula expects, and the comparator is strobed twice.
proc toggle_run {name sel a_rise a_fall b_rise b_fall} {
    global vdd period
    if {$sel} {
        set delay [expr {$b_rise + $b_fall}]
        set tap tap_b
    } else {
        set delay [expr {$a_rise + $a_fall}]
        set tap tap_a
    }
    set expect [expr {$vdd*$delay/$period}]
    set half [expr {$vdd/2}]
    set text "detector $name
[includes]
vd vdrv 0 {vdd}
vground vss 0 0
vtest test 0 {vdd}
vsel sel 0 [expr {$sel ? "{vdd}" : 0}]
vstrobe strobe 0 pulse(0 {vdd} 45n 50p 50p 9.9n 20n)
[tap_source vsource_a source_a $a_rise $a_fall]
[tap_source vsource_b source_b $b_rise $b_fall]
[tap_source vsource_ref source_ref 0 0]
xbuffer_a source_a vss vss vdrv vdrv tap_a sky130_fd_sc_hd__buf_2
xbuffer_b source_b vss vss vdrv vdrv tap_b sky130_fd_sc_hd__buf_2
xbuffer_ref source_ref vss vss vdrv vdrv tap_ref sky130_fd_sc_hd__buf_2
cload_a tap_a 0 10f
cload_b tap_b 0 10f
cload_ref tap_ref 0 10f
xdut vdrv vss test sel strobe tap_a tap_b tap_ref cmp detector_core
.ic v(xdut.filtered)=$expect
.tran 20p 81n
.control
set num_threads=1
run
meas tran xor_average avg v(xdut.xor_out) from=21n to=81n
meas tran cmp_level find v(cmp) at=80n
meas tran filtered_start find v(xdut.filtered) at=21n
meas tran filtered_end find v(xdut.filtered) at=81n
meas tran threshold_start find v(xdut.threshold) at=21n
meas tran threshold_end find v(xdut.threshold) at=81n
meas tran cell_rise trig v($tap) val=$half rise=2 targ v(xdut.picked) val=$half rise=2
meas tran cell_fall trig v($tap) val=$half fall=2 targ v(xdut.picked) val=$half fall=2
meas tran ref_rise trig v(tap_ref) val=$half rise=2 targ v(xdut.reference) val=$half rise=2
meas tran ref_fall trig v(tap_ref) val=$half fall=2 targ v(xdut.reference) val=$half fall=2
print xor_average cmp_level filtered_start filtered_end threshold_start threshold_end
print cell_rise cell_fall ref_rise ref_fall
.endc
.end"
    set figures [run_deck $name $text]
    dict set figures expect $expect
    dict set figures delay $delay
    return $figures
}

# selected cell early, then cell a at the lock point with unequal edges
set early {}
set lock {}
check::case detector_xor_average_early_b {
    set ::early [toggle_run early_b 1 100e-12 44e-12 108e-12 108e-12]
    set average [figure $::early xor_average]
    set expect [figure $::early expect]
    puts "detector_xor_early_mv = [format %.3f [expr {$average*1e3}]] (formula [format %.3f [expr {$expect*1e3}]])"
    check::near "xor average, cell b 108 ps early" $average $expect [expr {0.15*$expect}]
}

check::case detector_xor_average_lock_a {
    set ::lock [toggle_run lock_a 0 100e-12 44e-12 108e-12 108e-12]
    set average [figure $::lock xor_average]
    set expect [figure $::lock expect]
    puts "detector_xor_lock_mv = [format %.3f [expr {$average*1e3}]] (formula [format %.3f [expr {$expect*1e3}]])"
    check::near "xor average, cell a 100 ps and 44 ps early" $average $expect [expr {0.15*$expect}]
}

# Selector match. Both runs hold the same sources and differ only in sel.
check::case detector_selector_match {
    if {[llength $::early] == 0 || [llength $::lock] == 0} {
        error "the xor runs did not finish"
    }
    foreach edge {rise fall} {
        set a [figure $::lock cell_$edge]
        set b [figure $::early cell_$edge]
        set reference [figure $::lock ref_$edge]
        puts "detector_path_${edge}_ps a = [format %.2f [expr {$a*1e12}]] b = [format %.2f [expr {$b*1e12}]] ref = [format %.2f [expr {$reference*1e12}]]"
        check::near "selector $edge delay, b against a" [expr {$b*1e12}] [expr {$a*1e12}] 1.0
    }
}

# gain between the lock and the early run, per ps of rise plus fall delay
check::case detector_xor_gain {
    if {[llength $::early] == 0 || [llength $::lock] == 0} {
        error "the xor runs did not finish"
    }
    set gain [expr {([figure $::early xor_average] - [figure $::lock xor_average])/([figure $::early delay] - [figure $::lock delay])}]
    set ideal [expr {$::vdd/$::period}]
    puts "detector_xor_gain_mv_per_ps = [format %.4f [expr {$gain*1e-9}]] (formula [format %.4f [expr {$ideal*1e-9}]])"
    check::true {$gain > 0.5*$ideal && $gain < 1.5*$ideal} "xor gain [expr {$gain*1e-9}] mV/ps, formula [expr {$ideal*1e-9}] mV/ps"
}

# cell b 250 ps early on both edges, well above the 1/47 threshold
check::case detector_cmp_early {
    set early [toggle_run cmp_early_b 1 100e-12 44e-12 250e-12 250e-12]
    set level [figure $early cmp_level]
    check::true {$level > $::vdd/2} "cmp = $level V with cell b early, expected high"
}

check::case detector_cmp_late {
    set late [toggle_run late_a 0 36e-12 36e-12 108e-12 108e-12]
    set level [figure $late cmp_level]
    set drift [expr {[figure $late filtered_end] - [figure $late filtered_start]}]
    set common [expr {[figure $late threshold_end] - [figure $late threshold_start]}]
    puts "detector_xor_late_mv = [format %.3f [expr {[figure $late xor_average]*1e3}]] (formula [format %.3f [expr {[figure $late expect]*1e3}]])"
    puts "detector_filter_drift_late_uv = [format %.1f [expr {$drift*1e6}]] (threshold [format %.1f [expr {$common*1e6}]])"
    check::true {$level < $::vdd/2} "cmp = $level V with cell a late, expected low"
}

# Filter and threshold time constants near the operating level. The filter
# decays from 26 mV with the xor output low (all taps low), and the threshold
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
vtap_a tap_a 0 0
vtap_b tap_b 0 0
vtap_ref tap_ref 0 0
xdut vdrv vss test sel strobe tap_a tap_b tap_ref cmp detector_core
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

# Threshold in test mode, then supply current with test low for both tap levels
check::case detector_threshold_and_test_off_current {
    set text "detector operating points
[includes]
vd vdrv 0 {vdd}
vground vss 0 0
vtest test 0 {vdd}
vsel sel 0 0
vstrobe strobe 0 {vdd}
vtap_a tap_a 0 {vdd}
vtap_b tap_b 0 {vdd}
vtap_ref tap_ref 0 {vdd}
xdut vdrv vss test sel strobe tap_a tap_b tap_ref cmp detector_core
.control
set num_threads=1
op
let threshold_ratio = v(xdut.threshold)/v(vdrv)
let test_on_current = -i(vd)
print threshold_ratio test_on_current
alter vtest dc = 0
op
let off_high_current = -i(vd)
print off_high_current
alter vtap_a dc = 0
alter vtap_b dc = 0
alter vtap_ref dc = 0
alter vstrobe dc = 0
op
let off_low_current = -i(vd)
print off_low_current
.endc
.end"
    set figures [run_deck operating_points $text]
    set ratio [figure $figures threshold_ratio]
    set on [figure $figures test_on_current]
    set off [expr {max(abs([figure $figures off_high_current]), abs([figure $figures off_low_current]))}]
    puts "detector_threshold_ratio = [format %.6f $ratio]"
    puts "detector_threshold_mv = [format %.3f [expr {$ratio*$::vdd*1e3}]]"
    puts "detector_test_on_current_ua = [format %.3f [expr {$on*1e6}]]"
    puts "detector_test_off_current_na = [format %.4f [expr {$off*1e9}]]"
    check::near "threshold ratio" $ratio [expr {1.0/47}] [expr {0.01/47}]
    # About 7 nA of logic leakage at tt, against 2 uA for the divider alone
    check::true {$off < 100e-9} "supply current with test low is [expr {$off*1e9}] nA, expected leakage only (under 100 nA)"
    check::true {$on > 1e-6} "supply current in test mode is [expr {$on*1e6}] uA, the divider should draw about 2 uA"
}

check::summary
