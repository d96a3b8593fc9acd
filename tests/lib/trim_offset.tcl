# A full trim run with one cell's clock 30 ps late, and its checks

namespace eval trim_offset {}

proc trim_offset::skews {output label} {
    if {![regexp -line "^skew $label, t_b - t_a per transition in ps: (.*)$" $output -> values]} {
        error "no per-transition skew $label trim in the trim output"
    }
    return $values
}

proc trim_offset::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc trim_offset::case {late} {
    # the cases run at global level, so the sign goes there too
    set ::trim_offset_sign [expr {$late eq "b" ? 1 : -1}]
    set name trim_offset_${late}_late
    set work [check::workdir $name]
    trim_env::setup $work tt 1
    set ::env(TRIM_CLOCK_OFFSET) "$late 30"
    set output ""
    check::case ${name}_run {
        if {[catch {exec tclsh benches/trim.tcl 2>@1} message]} {
            error "trim run failed: [string range $message end-400 end]"
        }
        set ::trim_output $message
        puts $message
    }
    check::case ${name}_seen_before {
        # every transition of the late cell comes about 30 ps late at mid codes
        set before [trim_offset::mean [trim_offset::skews $::trim_output before]]
        check::near "mean skew before trim" [expr {$::trim_offset_sign * $before}] 30 8
    }
    check::case ${name}_removed {
        # the worst of the twelve transitions after trim, against the specification's 15 ps
        set figures [check::figures $::trim_output]
        foreach figure {skew_after_ps code_a code_b clipped} {
            check::true {[dict exists $figures $figure]} "no $figure in the trim output"
        }
        set worst [dict get $figures skew_after_ps]
        check::true {$worst <= 15} "worst skew after trim is [format %.1f $worst] ps"
        set shift [expr {$::trim_offset_sign * ([dict get $figures code_a] - [dict get $figures code_b])}]
        check::true {$shift >= 2} "the late cell's code moved by $shift against the other, not earlier"
        check::true {[dict get $figures clipped] == 0} "the search clipped"
    }
    unset ::env(TRIM_CLOCK_OFFSET)
}
