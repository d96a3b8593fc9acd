#!/usr/bin/env tclsh
# Trim record of a many-sample run: tclsh benches/trim_record.tcl RUN SAMPLES OUT.md COMMAND COMMIT
# RUN is the --out folder of `signoff sim ... trim --corner tt --samples N`.

set figures {skew_before_ps skew_after_ps spread_ps code_a code_b centre clipped cpu_s}
set headings {"Skew before" "Skew after" "Spread" "code_a" "code_b" "Centre" "Clipped" "CPU"}
set units {ps ps ps "" "" "" "" s}
set corner tt

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh benches/trim_record.tcl RUN SAMPLES OUT.md COMMAND COMMIT"
    exit 2
}
lassign $argv run count out command commit
if {![string is integer -strict $count] || $count < 1} {
    puts stderr "trim record: '$count' is not a sample count"
    exit 2
}
set folder [file join $run spec trim]
if {![file isdirectory $folder]} {
    puts stderr "trim record: no trim runs in $folder"
    exit 2
}

# figures of one sample's log, and what is wrong with it
proc read_sample {log} {
    global figures
    set found {}
    set faults {}
    if {![file exists $log]} {
        return [list {} [list "no log"]]
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $figures} {
            if {[dict exists $found $name]} {
                lappend faults "$name printed twice"
            } elseif {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                lappend faults "$name reads '$value'"
            } else {
                dict set found $name $value
            }
        }
        if {[regexp {^trim: (.*)$} $line -> message]} {
            lappend faults "the bench stopped: $message"
        }
    }
    set missing {}
    foreach name $figures {
        if {![dict exists $found $name]} { lappend missing $name }
    }
    if {[llength $missing] == [llength $figures]} {
        lappend faults "no figures in its log"
    } elseif {[llength $missing] > 0} {
        lappend faults "no [join $missing {, }] in its log"
    }
    return [list $found $faults]
}

proc number {name value} {
    if {$name in {code_a code_b centre clipped}} { return [format %d [expr {round($value)}]] }
    if {$name eq "cpu_s"} { return [format %.1f $value] }
    return [format %.2f $value]
}

# samples
set rows {}
set failures {}
set values [dict create]
for {set k 1} {$k <= $count} {incr k} {
    set dir [file join $folder ${corner}_sample_$k]
    if {![file isdirectory $dir]} {
        lappend failures "Sample $k: missing, no run folder"
        lappend rows [list $k {}]
        continue
    }
    lassign [read_sample [file join $dir command.log]] found faults
    foreach fault $faults { lappend failures "Sample $k: $fault" }
    if {[dict exists $found clipped] && [dict get $found clipped] != 0} {
        lappend failures "Sample $k: the search clipped, so the part fails trim"
    }
    if {[dict exists $found skew_after_ps] && [dict get $found skew_after_ps] > 15} {
        lappend failures "Sample $k: skew after trim [number skew_after_ps [dict get $found skew_after_ps]] ps, over 15 ps"
    }
    dict for {name value} $found { dict lappend values $name $value }
    lappend rows [list $k $found]
}
set extra [glob -nocomplain -directory $folder -tails ${corner}_sample_*]
foreach name [lsort -dictionary $extra] {
    if {![regexp {_sample_(\d+)$} $name -> k] || $k < 1 || $k > $count} {
        lappend failures "$name: a run folder beyond the $count samples of the record"
    }
}

# column statistics over the samples that printed the figure
proc mean {list} {
    set sum 0.0
    foreach v $list { set sum [expr {$sum + $v}] }
    return [expr {$sum / [llength $list]}]
}

proc deviation {list} {
    if {[llength $list] < 2} { return 0.0 }
    set m [mean $list]
    set sum 0.0
    foreach v $list { set sum [expr {$sum + ($v - $m) ** 2}] }
    return [expr {sqrt($sum / ([llength $list] - 1))}]
}

# worst: largest skew, spread and CPU, code furthest from 8, centre nearest an end
proc worst {name list} {
    switch -- $name {
        code_a - code_b {
            return [lindex [lsort -command {apply {{x y} {
                expr {abs($y - 8) > abs($x - 8) ? 1 : (abs($y - 8) < abs($x - 8) ? -1 : 0)}}}} $list] 0]
        }
        centre {
            return [lindex [lsort -command {apply {{x y} {
                set a [expr {min($x, 255 - $x)}]
                set b [expr {min($y, 255 - $y)}]
                expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}}}} $list] 0]
        }
        default { return [tcl::mathfunc::max {*}$list] }
    }
}

proc over {limit {figure skew_after_ps}} {
    global rows
    set samples {}
    foreach row $rows {
        lassign $row k found
        if {[dict exists $found $figure] && [dict get $found $figure] > $limit} { lappend samples $k }
    }
    return $samples
}

# samples whose worst skew the trim made larger, and smaller
proc moved {} {
    global rows
    set larger 0
    set smaller 0
    foreach row $rows {
        lassign $row k found
        if {![dict exists $found skew_after_ps] || ![dict exists $found skew_before_ps]} continue
        set change [expr {[dict get $found skew_after_ps] - [dict get $found skew_before_ps]}]
        if {$change > 0.005} { incr larger } elseif {$change < -0.005} { incr smaller }
    }
    return [list $larger $smaller]
}

set measured [expr {[dict exists $values skew_after_ps] ? [llength [dict get $values skew_after_ps]] : 0}]

# the record
set text {}
lappend text "# Trim record: $count mismatch samples at $corner" ""
lappend text "This file is generated by `benches/trim_record.tcl` (`make trim100`) from the run\
    `$command` at commit $commit, and is not edited by hand. Every sample is the trim bench on\
    transistors, with `switch_core` from its extraction and the other blocks from their schematics,\
    its own mismatch seed (the sample number), and skew after trim taken at the codes its search found." ""
set line "| Sample |"
set rule "|---|"
foreach heading $headings {
    append line " $heading |"
    append rule "---|"
}
lappend text $line $rule
foreach row $rows {
    lassign $row k found
    set line "| $k |"
    foreach name $figures unit $units {
        if {[dict exists $found $name]} {
            append line " [string trim "[number $name [dict get $found $name]] $unit"] |"
        } else {
            append line " missing |"
        }
    }
    lappend text $line
}

lappend text "" "## Summary" ""
set after_15 [over 15]
set after_8 [over 8]
set listed [expr {[llength $after_15] == 1 ? "sample" : "samples"}]
lassign [moved] larger smaller
lappend text "Skew after trim is over 15 ps in [llength $after_15] and over 8 ps in [llength $after_8]\
    of the $measured samples that printed it, out of $count\
    ([expr {[llength $after_15] ? "over 15 ps: $listed [join $after_15 {, }]" : "none over 15 ps"}]).\
    Before trim [llength [over 15 skew_before_ps]] are over 15 ps and [llength [over 8 skew_before_ps]] over 8 ps.\
    The trim made the worst skew larger in $larger samples and smaller in $smaller, and left it\
    unchanged in the rest." ""
set line "| |"
set rule "|---|"
foreach heading $headings name $figures {
    if {$name eq "clipped"} continue
    append line " $heading |"
    append rule "---|"
}
lappend text $line $rule
foreach {label how} {Worst worst Mean mean "Standard deviation" deviation Lowest min Highest max Samples count} {
    set line "| $label |"
    foreach name $figures unit $units {
        if {$name eq "clipped"} continue
        if {![dict exists $values $name]} {
            append line " none |"
            continue
        }
        set list [dict get $values $name]
        switch -- $how {
            worst { set v [number $name [worst $name $list]] }
            mean { set v [format [expr {$name eq "cpu_s" ? "%.1f" : "%.2f"}] [mean $list]] }
            deviation { set v [format [expr {$name eq "cpu_s" ? "%.1f" : "%.2f"}] [deviation $list]] }
            min { set v [number $name [tcl::mathfunc::min {*}$list]] }
            max { set v [number $name [tcl::mathfunc::max {*}$list]] }
            count { set v [llength $list]; set unit "" }
        }
        append line " [string trim "$v $unit"] |"
    }
    lappend text $line
}
lappend text "" "The worst code is the one furthest from the mid code 8, and the worst centre the one\
    nearest either end of its range (0 to 255). CPU is the user and system time of a sample's\
    ngspice session."
set wide [llength [lsearch -all -not -exact [lmap v [expr {[dict exists $values spread_ps] ? [dict get $values spread_ps] : {}}] {expr {$v > 4}}] 0]]
lappend text "" "Spread before trim is over its 4 ps budget in $wide samples."
set clipped [expr {[dict exists $values clipped] ? [llength [lsearch -all -not -exact [lmap v [dict get $values clipped] {expr {round($v)}}] 0]] : 0}]
lappend text "" "Clipped searches: $clipped."

lappend text "" "## Failed and missing samples" ""
if {[llength $failures] == 0} {
    lappend text "Every one of the $count samples printed all its figures, none clipped, and none is over 15 ps."
} else {
    foreach failure $failures { lappend text "- $failure" }
}

set handle [open $out w]
puts $handle [join $text \n]
close $handle
puts "trim record: $count samples, $measured measured, [llength $failures] failures listed, in $out"

# a sample without its figures is a failure of the record itself
if {[llength [lsearch -all -regexp $failures {: (missing|no |.* printed twice|.* reads )}]] > 0} {
    puts stderr "trim record: samples without their figures, listed in $out"
    exit 1
}
