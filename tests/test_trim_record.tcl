# Trim record collector on made-up sample logs
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/lib/check.tcl

# a run folder in the layout signoff sim leaves, from case logs in the given order
proc make_run {name logs} {
    set run [check::workdir $name]
    set k 0
    foreach log $logs {
        incr k
        if {$log eq ""} continue
        set dir [file join $run spec trim tt_sample_$k]
        file mkdir $dir
        file copy [file join tests cases $log] [file join $dir command.log]
    }
    return $run
}

# the record's text; a run with a sample that lacks its figures must end in an error
proc record {run count {faulty 0}} {
    set out [file join $run record.md]
    set failed [catch {exec tclsh benches/trim_record.tcl $run $count $out "test run" test} message]
    if {$failed != $faulty} {
        error "collector exit [expr {$failed ? "non-zero" : "zero"}]: $message"
    }
    set handle [open $out]
    set text [read $handle]
    close $handle
    return $text
}

# the summary row of one label, as a list of cells
proc summary_row {text label} {
    foreach line [split $text \n] {
        if {[string match "| $label |*" $line]} {
            return [lmap cell [lrange [split $line |] 2 end-1] {string trim $cell}]
        }
    }
    error "no '$label' row in the record"
}

check::case record_known_answer {
    set text [record [make_run record_known {trim_record_low.log trim_record_high.log}] 2]
    set worst [summary_row $text Worst]
    set mean [summary_row $text Mean]
    check::true {[lindex $worst 1] eq "16.50 ps"} "worst skew after is '[lindex $worst 1]', expected 16.50 ps"
    check::true {[lindex $worst 0] eq "9.00 ps"} "worst skew before is '[lindex $worst 0]', expected 9.00 ps"
    check::true {[lindex $mean 1] eq "10.00 ps"} "mean skew after is '[lindex $mean 1]', expected 10.00 ps"
    check::true {[lindex $worst 3] eq "7"} "worst code_a is '[lindex $worst 3]', expected 7"
    check::true {[string match "*over 15 ps in 1 and over 8 ps in 1*" $text]} "counts over 15 and 8 ps are wrong"
    check::true {[string match "*larger in 1 samples and smaller in 1*" $text]} "the trim's moves are not counted as 1 and 1"
    check::true {[string match "*Sample 2: skew after trim 16.50 ps, over 15 ps*" $text]} "sample 2 is not listed over 15 ps"
}

check::case record_worst_either_order {
    set first [summary_row [record [make_run record_order_1 {trim_record_low.log trim_record_high.log}] 2] Worst]
    set second [summary_row [record [make_run record_order_2 {trim_record_high.log trim_record_low.log}] 2] Worst]
    check::true {$first eq $second} "worst row depends on the order: '$first' against '$second'"
}

check::case record_garbled_and_missing {
    set text [record [make_run record_faults {trim_record_low.log trim_record_garbled.log ""}] 3 1]
    check::true {[string match "*Sample 2: skew_after_ps reads '6.x1'*" $text]} "the garbled figure is not listed"
    check::true {[string match "*Sample 2: no skew_after_ps, cpu_s in its log*" $text]} "the missing figures of sample 2 are not listed"
    check::true {[string match "*Sample 3: missing, no run folder*" $text]} "the missing sample is not listed"
    set count [summary_row $text Samples]
    check::true {[lindex $count 1] eq "1"} "skew after counted over [lindex $count 1] samples, expected 1"
}

check::case record_no_runs {
    set run [check::workdir record_empty]
    check::fails "a record of an empty run folder" {exec tclsh benches/trim_record.tcl $run 2 [file join $run r.md] x y} "no trim runs"
}

check::summary
