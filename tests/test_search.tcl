# Trim search core on the model's detector
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. model search.tcl]

namespace eval ideal {
    # 6 decisions coarse and 4 on cell a of 518 clocks; 10 re-centre and 4 on cell b
    # of 512 clocks and 127 strobes on every second clock
    variable cycles [expr {1 + (6 + 4) * 518 + (10 + 4) * (512 + 2 * 127)}]
}

# Noise-free answers worked out from the case files

proc ideal::parameters {file} {
    set result {}
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        set line [string trim [regsub {#.*} $line {}]]
        if {$line ne ""} {
            dict set result {*}$line
        }
    }
    close $handle
    return $result
}

# The detector times a cell by its 0->3 (rise) and 3->0 (fall) transitions
proc ideal::edge {p cell edge code} {
    set t [dict get {rise 03 fall 30} $edge]
    expr {[dict get $p ${cell}_${t}_d0] + [dict get $p ${cell}_${t}_lsb] * $code
          + [dict get $p ${cell}_${t}_q] * $code * $code}
}

# rise plus fall, selector path left out
proc ideal::cell {p cell code} {
    expr {[edge $p $cell rise $code] + [edge $p $cell fall $code]}
}

proc ideal::reference {p edge units} {
    expr {[dict get $p ref_${edge}_d0] + [dict get $p ref_${edge}_unit] * $units
          + [dict get $p ref_${edge}_q] * $units * $units}
}

# comparator input minus threshold, volts
proc ideal::margin {p cell code units} {
    set total 0.0
    foreach edge {rise fall} {
        set delta [expr {[reference $p $edge $units] - [edge $p $cell $edge $code]
                         - [dict get $p sel_${cell}_ps]}]
        set total [expr {$total + abs($delta)}]
    }
    expr {[dict get $p xor_gain] * [dict get $p vdrv] * $total / [dict get $p period_ps]
          + [dict get $p xor_offset_v] + [dict get $p offset_v] - [dict get $p threshold_v]}
}

# Bisection for the crossing of a command prefix called with x. The slope
# is +1 when the margin rises with x.
proc ideal::crossing {command low high slope} {
    if {[{*}$command $low] * $slope > 0 || [{*}$command $high] * $slope < 0} {
        error "no threshold crossing between $low and $high"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$command $middle] * $slope > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2.0}
}

proc ideal::code_margin {p units code} {
    margin $p a $code $units
}

# Centre where the reference meets cell a at a code. The search starts where
# both reference edges are later than the cell, above the XOR fold.
proc ideal::lock_centre {p code} {
    set low 0
    while {$low < 255 && ([reference $p rise $low] < [edge $p a rise $code] + [dict get $p sel_a_ps]
                          || [reference $p fall $low] < [edge $p a fall $code] + [dict get $p sel_a_ps])} {
        incr low
    }
    crossing [list margin $p a $code] $low 255.0 1
}

proc ideal::lock_code {p units} {
    crossing [list code_margin $p $units] 0.0 15.0 -1
}

# Cell a nearest the lock at the coarse centre, the last early centre plus one LSB
proc ideal::code_a {p} {
    set coarse [expr {4 * int([lock_centre $p 8] / 4) + 4}]
    expr {round([lock_code $p $coarse])}
}

# Cell b code closest to cell a in rise plus fall delay, with the selector
# paths added when path is set
proc ideal::code_b {p code_a {path 0}} {
    set skew 0.0
    if {$path} {
        set skew [expr {2.0 * ([dict get $p sel_b_ps] - [dict get $p sel_a_ps])}]
    }
    set target [cell $p a $code_a]
    set best 0
    for {set code 1} {$code < 16} {incr code} {
        if {abs([cell $p b $code] + $skew - $target) < abs([cell $p b $best] + $skew - $target)} {
            set best $code
        }
    }
    return $best
}

# Reference after the re-centre, in centre units: the lock on cell a plus half an LSB
proc ideal::centre {p code_a} {
    expr {[lock_centre $p $code_a] + 2.0}
}

# b minus a in cell a LSBs at the final codes
proc ideal::mismatch {p code_a code_b} {
    set step [expr {[cell $p a [expr {$code_a + 1}]] - [cell $p a $code_a]}]
    expr {([cell $p b $code_b] - [cell $p a $code_a]) / $step}
}

# Search one case and hold it to the ideal answers
proc search_case {name} {
    set file tests/cases/$name.txt
    set p [ideal::parameters $file]
    set result [search::run $file [check::workdir $name]]
    dict with result {}
    puts "$name: code_a = $code_a, code_b = $code_b, centre = [expr {$centre_eighths / 8.0}],\
          clipped = $clipped, cycles = $cycles,\
          mismatch = [format %.2f [ideal::mismatch $p $code_a $code_b]] LSB"

    check::true {$clipped == 0} "search clipped"
    check::near code_a $code_a [ideal::code_a $p] 1
    check::near code_b $code_b [ideal::code_b $p $code_a] 1
    check::near centre [expr {$centre_eighths / 8.0}] [ideal::centre $p $code_a] 0.5
    check::near cycles $cycles $ideal::cycles 0
    return [list $p $result]
}

# Offsets in both orders and both comparator offsets

check::case search_b_late_offset_pos {
    lassign [search_case search_tt_b_late_pos] p result
    check::true {[ideal::code_b $p [dict get $result code_a]] <= [dict get $result code_a] - 4} \
        "case does not put cell b 4 codes later"
}

check::case search_b_late_offset_neg {
    lassign [search_case search_tt_b_late_neg] p result
    check::true {[ideal::code_b $p [dict get $result code_a]] <= [dict get $result code_a] - 4} \
        "case does not put cell b 4 codes later"
}

check::case search_a_late_offset_pos {
    lassign [search_case search_tt_a_late_pos] p result
    check::true {[ideal::code_b $p [dict get $result code_a]] >= [dict get $result code_a] + 4} \
        "case does not put cell a 4 codes later"
}

check::case search_a_late_offset_neg {
    lassign [search_case search_tt_a_late_neg] p result
    check::true {[ideal::code_b $p [dict get $result code_a]] >= [dict get $result code_a] + 4} \
        "case does not put cell a 4 codes later"
}

# Rounding between the cells with the comparator noise on. Cell b is swept over one
# LSB in sixteenths against cell a, each with its own noise draw, at tt and at an ff
# point where a centre unit is 0.21 mV against 0.3 mV of noise.

proc rounding_sweep {name base overrides} {
    set p [ideal::parameters $base]
    set worst 0.0
    set results {}
    for {set k 0} {$k < 16} {incr k} {
        set case [dict merge $p [list seed [expr {100 + $k}]]]
        foreach t {03 30} {
            set lsb [dict get $p a_${t}_lsb]
            dict set case b_${t}_d0 [expr {[dict get $p a_${t}_d0] - 2 * $lsb + $k * $lsb / 16.0}]
        }
        set dir [check::workdir ${name}_$k]
        set file [file join $dir case.txt]
        set handle [open $file w]
        dict for {key value} $case {
            puts $handle "$key $value"
        }
        close $handle
        set result [search::run $file $dir $overrides]
        if {[dict get $result clipped]} {
            error "offset $k/16 clipped"
        }
        set mismatch [ideal::mismatch $case [dict get $result code_a] [dict get $result code_b]]
        lappend results [format %.2f $mismatch]
        set worst [expr {max($worst, abs($mismatch))}]
    }
    puts "$name: cell b minus cell a in LSB for offsets 0 to 15/16: $results, worst [format %.2f $worst]"
    return $worst
}

check::case search_rounding_tt {
    set worst [rounding_sweep search_rounding_tt tests/cases/search_tt_rounding.txt {}]
    check::true {$worst <= 0.6} "cells end [format %.2f $worst] LSB apart"
}

check::case search_rounding_ff {
    set worst [rounding_sweep search_rounding_ff tests/cases/search_ff_rounding.txt {}]
    check::true {$worst <= 0.6} "cells end [format %.2f $worst] LSB apart"
}

# without the half-LSB shift cell b truncates, and the sweep must show it
check::case search_rounding_sees_truncation {
    set worst [rounding_sweep search_rounding_truncated tests/cases/search_tt_rounding.txt {SHIFT_EIGHTHS 0}]
    check::true {$worst >= 0.8} "a truncating search leaves only [format %.2f $worst] LSB"
}

# The detector sees each cell through its own selector path, so a skew
# between the paths moves cell b by the same amount
check::case search_selector_skew {
    set file tests/cases/search_tt_selector_skew.txt
    set p [ideal::parameters $file]
    set result [search::run $file [check::workdir search_selector_skew]]
    dict with result {}
    puts "search_selector_skew: code_a = $code_a, code_b = $code_b,\
          mismatch = [format %.2f [ideal::mismatch $p $code_a $code_b]] LSB"
    check::true {$clipped == 0} "search clipped"
    check::near code_b $code_b [ideal::code_b $p $code_a 1] 1
    check::true {$code_b <= $code_a - 1} "cell b not moved earlier for its later selector path"
}

check::case search_clips_out_of_range {
    set result [search::run tests/cases/search_tt_clip_b_late.txt [check::workdir search_clips_out_of_range]]
    check::near code_b [dict get $result code_b] 0 0
    check::near clipped [dict get $result clipped] 1 0
}

# Reset and rule checks

check::case search_reset_known {
    set result [search::run tests/cases/search_tt_b_late_pos.txt [check::workdir search_reset_known]]
    set handle [open [dict get $result log]]
    set figures [check::figures [read $handle]]
    close $handle
    foreach {name expected} {unknown_before_reset 1 unknown_after_reset 0 reset_sel 0
                             reset_strobe 0 reset_centre 128 reset_bank_a 8 reset_bank_b 8
                             reset_done 0 reset_clipped 0} {
        check::true {[dict exists $figures $name]} "no $name figure"
        check::near $name [dict get $figures $name] $expected 0
    }
}

check::case search_missing_parameter {
    check::fails "tau_ns left out" {
        search::run tests/cases/search_missing_param.txt [check::workdir search_missing_parameter]
    } "missing parameter tau_ns"
}

check::case search_bad_parameter_file {
    set dir [check::workdir search_bad_parameter_file]
    check::fails "misspelled name" {
        search::run tests/cases/search_unknown_param.txt $dir
    } "unknown parameter ofset_v"
    check::fails "unit after a value" {
        search::run tests/cases/search_garbled_value.txt $dir
    } "expected 'name value'"
    check::fails "no file" {
        search::run tests/cases/search_no_such_file.txt $dir
    } "cannot open parameter file"
}

check::case search_timeout {
    check::fails "search cut short" {
        search::run tests/cases/search_tt_b_late_pos.txt [check::workdir search_timeout] {MAX_CLOCKS 1000}
    } "timeout"
}

check::case search_rtl_lint {
    set dir [check::workdir search_rtl_lint]
    if {[catch {exec verilator --lint-only -Wall rtl/trim_search.sv 2>@1} log]} {
        error "verilator: [string trim $log]"
    }
    if {[catch {exec iverilog -g2012 -Wall -o $dir/trim_search.vvp rtl/trim_search.sv 2>@1} log]} {
        error "iverilog: [string trim $log]"
    }
    check::true {[string trim $log] eq ""} "iverilog warnings: $log"
}

check::summary
