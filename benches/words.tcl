#!/usr/bin/env tclsh
# PWL lines for the level-word bits of a symbol list, pasted into the bench decks
# usage: tclsh benches/words.tcl NAME FIRST_CHANGE_NS PERIOD_NS LEVEL...

proc words_pwl {name first period levels} {
    set lines {}
    foreach bit {1 0} {
        set points "0 [expr {([lindex $levels 0] >> $bit) & 1}]"
        set previous [expr {([lindex $levels 0] >> $bit) & 1}]
        set k 0
        foreach level $levels {
            set value [expr {($level >> $bit) & 1}]
            if {$value != $previous} {
                set t [expr {$first + $period * $k}]
                append points " ${t}n $previous [expr {$t + 0.1}]n $value"
                set previous $value
            }
            incr k
        }
        set text "v${name}$bit w${name}$bit 0 pwl($points)"
        # wrap at about 100 characters
        set out {}
        set line ""
        foreach word [split $text " "] {
            if {[string length $line] + [string length $word] > 96} {
                lappend out $line
                set line "+"
            }
            append line [expr {$line eq "" ? "" : " "}]$word
        }
        lappend out $line
        lappend lines [join $out \n]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "words.tcl"} {
    lassign $argv name first period
    puts [words_pwl $name $first $period [lrange $argv 3 end]]
}
