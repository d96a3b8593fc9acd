# Trim bank steps at the PA pin at tt: one cell in test mode, the code stepped every 40 ns
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] lib kit.tcl]
source [file join [file dirname [info script]] .. benches trim_fit.tcl]

set work [check::workdir bank]
set root [pwd]

# code k is set at 40k+25 ns and measured on the clock edges at 40k+50 and 40k+60 ns, after
# the floating plates of units just switched off have settled
proc code_pwl {bit} {
    set points "0 0"
    set previous 0
    for {set code 0} {$code < 16} {incr code} {
        set value [expr {($code >> $bit) & 1}]
        if {$value != $previous} {
            set t [expr {40 * $code + 25}]
            append points " ${t}n [expr {$previous * 1.8}] [expr {$t}].1n [expr {$value * 1.8}]"
            set previous $value
        }
    }
    return "pwl($points)"
}

set deck [file join $work bank.spice]
set handle [open $deck w]
puts $handle "trim bank steps\n[kit::header tt]\n[kit::stdcells]"
foreach cell {level_decoder driver_front switch_core switching_cell} {
    puts $handle ".include [file join $root cells $cell.spice]"
}
puts $handle ".options method=gear klu"
puts $handle "vb3 b3 0 [code_pwl 3]\nvb2 b2 0 [code_pwl 2]\nvb1 b1 0 [code_pwl 1]\nvb0 b0 0 [code_pwl 0]"
puts $handle {
vdrv vdrv 0 1.8
v18 v18 0 1.8
v14 v14 0 1.4
v10 v10 0 1.0
v06 v06 0 0.6
vclk clks 0 pulse(0 1.8 10n 50p 50p 4.95n 10n)
vtog togs 0 pulse(0 1.8 15n 50p 50p 9.95n 20n)
xbc clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_8
xbt togs 0 0 vdrv vdrv toggle sky130_fd_sc_hd__buf_2
ven en 0 1.8
vtest test 0 1.8
vlo lo 0 0
xcell clk en test toggle lo lo b3 b2 b1 b0 v18 v14 v10 v06 pa vdrv 0 switching_cell
rl pa 0 50
cl pa 0 5p
.tran 20p 672n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bank.dat clk vdrv pa
.endc
.end}
close $handle

set steps {}
check::case bank_run {
    check::ngspice $deck
}

proc mean_step {values} {
    expr {([lindex $values end] - [lindex $values 0]) / 15.0}
}

# rise and fall delay at the middle of the PA swing for every code
set delays {}
check::case bank_read {
    set data [measure::read [file join $work bank.dat] {time clk vdrv pa}]
    set rises {}
    set falls {}
    for {set code 0} {$code < 16} {incr code} {
        set start [expr {(40 * $code + 49) * 1e-9}]
        set edges [trimfit::edge_delays $data pa $start [expr {$start + 12e-9}] [expr {2.0 / 3}]]
        lappend rises [dict get $edges rise]
        lappend falls [dict get $edges fall]
    }
    set ::delays [dict create rise $rises fall $falls]
    foreach edge {rise fall} {
        set values [dict get $::delays $edge]
        set steps {}
        foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
            lappend steps [format %.1f [expr {$b - $a}]]
        }
        puts "bank $edge at the PA pin: [format %.2f [mean_step $values]] ps a code, steps $steps"
    }
}

check::case bank_pa_monotonic {
    foreach edge {rise fall} {
        set values [dict get $::delays $edge]
        foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
            check::true {$b > $a} "$edge delay falls by [format %.2f [expr {$a - $b}]] ps between codes"
        }
    }
}

check::case bank_pa_step {
    foreach edge {rise fall} {
        check::near "$edge step" [mean_step [dict get $::delays $edge]] 6.0 1.0
    }
}

# one code must move the p18 make and the n06 make alike
check::case bank_pa_rise_fall_match {
    set rise [mean_step [dict get $::delays rise]]
    set fall [mean_step [dict get $::delays fall]]
    set difference [expr {abs($rise - $fall) / (($rise + $fall) / 2.0)}]
    check::true {$difference <= 0.10} "rising step [format %.2f $rise] ps and falling step\
        [format %.2f $fall] ps are [format %.0f [expr {100 * $difference}]]% apart"
}

check::summary
