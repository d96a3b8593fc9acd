# One trim code moves all twelve transitions alike, drawn core at tt
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] lib kit.tcl]
source [file join [file dirname [info script]] .. benches skew.tcl]
source [file join [file dirname [info script]] .. benches words.tcl]

set work [check::workdir code_step]
set root [pwd]
set core [file join $root build extracted switch_core_merged.spice]

# cell b five codes above cell a, both on the same levels
set codes {8 13}
set levels {0 0 0 1 2 3 0 2 0 3 1 3 2 1 0 0}

proc pins {prefix code} {
    set lines {}
    foreach bit {3 2 1 0} {
        lappend lines "v$prefix$bit $prefix$bit 0 [expr {(($code >> $bit) & 1) * 1.8}]"
    }
    return [join $lines \n]
}

check::case code_step_run {
    if {![file isfile $core]} {
        error "no extracted core at $core: run make layout first"
    }
    set deck [file join $work step.spice]
    set handle [open $deck w]
    puts $handle "trim code step of every transition\n[kit::header tt]\n[kit::stdcells]"
    foreach cell {phase_detector strongarm_comparator switching_cell mode_ladder} {
        puts $handle ".include [file join $root cells $cell.spice]"
    }
    puts $handle ".include $core"
    puts $handle ".options method=gear klu rshunt=1e12"
    puts $handle [words_pwl a 5 10 $levels]
    puts $handle [pins ta [lindex $codes 0]]
    puts $handle [pins tb [lindex $codes 1]]
    puts $handle {
vdrvs rdrv 0 1.8
rdrv rdrv vdrv 0.1
cdrv vdrv 0 1n
v18 r18 0 1.8
v14 r14 0 1.4
v10 r10 0 1.0
v06 r06 0 0.6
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
vclk clks 0 pulse(0 1.8 10n 50p 50p 4.95n 10n)
bw1 sw1 0 v=v(wa1)*1.8
bw0 sw0 0 v=v(wa0)*1.8
xbclk clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_8
xba1 sw1 0 0 vdrv vdrv la1 sky130_fd_sc_hd__buf_2
xba0 sw0 0 0 vdrv vdrv la0 sky130_fd_sc_hd__buf_2
xbb1 sw1 0 0 vdrv vdrv lb1 sky130_fd_sc_hd__buf_2
xbb0 sw0 0 0 vdrv vdrv lb0 sky130_fd_sc_hd__buf_2
ven en 0 1.8
vlo lo 0 0
xdut clk en lo la1 la0 lb1 lb0 ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0
+ lo lo lo lo lo lo lo lo lo lo cmp pa_a pa_b
+ v18_a v14_a v10_a v06_a v18_b v14_b v10_b v06_b vdrv 0 mode_ladder
rla pa_a 0 50
cla pa_a 0 5p
rlb pa_b 0 50
clb pa_b 0 5p
.tran 50p 161n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=10
let a_w1 = v(la1)
let a_w0 = v(la0)
let b_w1 = v(lb1)
let b_w0 = v(lb0)
wrdata step.dat clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0
.endc
.end}
    close $handle
    check::ngspice $deck
}

check::case code_step_alike {
    set data [measure::read [file join $work step.dat] {time clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0}]
    set windows [measure::transitions [measure::between $data 25e-9 161e-9] a]
    set skews [dict get [skew::offsets [measure::between $data 25e-9 161e-9]] skews]
    set count [expr {[lindex $codes 1] - [lindex $codes 0]}]
    set steps [lmap value $skews {expr {$value / $count}}]
    set mean [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}]
    foreach window $windows step $steps {
        puts [format "%s->%s: %.2f ps a code" [dict get $window old] [dict get $window level] $step]
    }
    puts [format "mean %.2f ps a code" $mean]
    check::true {[llength $steps] == 12} "[llength $steps] transitions, expected 12"
    check::near "mean step" $mean 6.0 1.0
    set off {}
    foreach window $windows step $steps {
        if {abs($step - $mean) > 0.1 * $mean} {
            lappend off [format "%s->%s %.2f" [dict get $window old] [dict get $window level] $step]
        }
    }
    check::true {[llength $off] == 0} [format "more than 10%% from the mean of %.2f ps a code: %s" $mean [join $off ", "]]
}

check::summary
