# Parallel units of the flat extraction become one instance with m and mult, and parallel
# wiring capacitors one capacitor, so the benches run at the schematic's pace.
# tclsh layout/merge_units.tcl FLAT.spice SCHEMATIC.spice OUT.spice

lassign $argv flat schematic out

proc farads {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {[regexp {^([-0-9.eE+]+)([fpnua]?)$} $text -> value unit]} {
        return [expr {$value * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
    }
    error "unreadable capacitance '$text'"
}

# port order from the schematic
set ports {}
set f [open $schematic]
while {[gets $f line] >= 0} {
    if {[regexp {^\.subckt\s+switch_core\s+(.*)$} $line -> list]} { set ports $list }
}
close $f
if {$ports eq ""} { error "no switch_core in $schematic" }

set mos [dict create]
set mim [dict create]
set caps [dict create]
set nets [dict create]
set f [open $flat]
while {[gets $f line] >= 0} {
    if {[string match "+*" $line]} { error "continuation lines are not expected: $line" }
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $words 0] {
        X* {
            if {[string match "*cap_mim*" [lindex $words 3]]} {
                lassign $words name top bottom model
                set key [list $top $bottom $model {*}[lsort [lrange $words 4 end]]]
                dict incr mim $key
                dict set nets $top 1; dict set nets $bottom 1
            } else {
                lassign $words name drain gate source body model
                set params [dict create]
                foreach p [lrange $words 6 end] {
                    lassign [split $p =] k v
                    dict set params $k $v
                }
                set ends [lsort [list $drain $source]]
                set key [list [lindex $ends 0] $gate [lindex $ends 1] $body $model \
                    [dict get $params w] [dict get $params l]]
                foreach k {ad as pd ps} { dict lappend mos $key $k [dict get $params $k] }
                foreach n [list $drain $gate $source $body] { dict set nets $n 1 }
            }
        }
        C* {
            lassign $words name a b value
            if {$a eq $b} continue
            set key [lsort [list $a $b]]
            dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0.0) + [farads $value]}]
        }
        default {
            if {[lindex $words 0] ni {"" "*" ".subckt" ".ends" ".end"} && ![string match "\\**" [lindex $words 0]]} {
                error "unexpected line in $flat: $line"
            }
        }
    }
}
close $f
foreach p $ports { if {![dict exists $nets $p]} { error "port $p is not in $flat" } }

set o [open $out w]
puts $o "* switch_core, parallel units merged from the flat Magic extraction by layout/merge_units.tcl"
puts $o ".subckt switch_core $ports"
set i 0
dict for {key values} $mos {
    lassign $key d g s b model w l
    set n [expr {[llength $values] / 8}]
    foreach k {ad as pd ps} { set sum($k) 0.0 }
    foreach {k v} $values { set sum($k) [expr {$sum($k) + $v}] }
    set geometry {}
    foreach k {ad as pd ps} { lappend geometry $k=[format %.4g [expr {$sum($k) / $n}]] }
    puts $o "X[incr i] $d $g $s $b $model w=$w l=$l m=$n mult=$n [join $geometry]"
}
dict for {key n} $mim {
    lassign $key top bottom model
    puts $o "X[incr i] $top $bottom $model [join [lrange $key 3 end]] m=$n mult=$n"
}
set total 0.0
dict for {key value} $caps {
    puts $o "C[incr i] [lindex $key 0] [lindex $key 1] [format %.4gf [expr {$value * 1e15}]]"
    set total [expr {$total + $value}]
}
puts $o ".ends switch_core"
close $o
puts "[dict size $mos] transistors, [dict size $mim] capacitors, [format %.1f [expr {$total * 1e12}]] pF of wiring"
