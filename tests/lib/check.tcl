# Test cases and their checks

namespace eval check {
    variable passed {}
    variable failed {}
}

# Run one case; an error inside it is a failure with that message
proc check::case {name script} {
    variable passed
    variable failed
    if {[catch {uplevel #0 $script} message]} {
        lappend failed [list $name $message]
        puts "FAIL $name: $message"
    } else {
        lappend passed $name
        puts "PASS $name"
    }
}

proc check::true {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# value within tolerance of expected, both plain numbers
proc check::near {what value expected tolerance} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    if {abs($value - $expected) > $tolerance} {
        error "$what = $value, expected $expected within $tolerance"
    }
}

# the script must fail, and its message must hold the pattern
proc check::fails {what script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what did not fail"
    }
    if {![string match -nocase *$pattern* $message]} {
        error "$what failed with '$message', expected a message with '$pattern'"
    }
}

# scratch folder for one test file
proc check::workdir {name} {
    set dir [file normalize [file join [pwd] build tests $name]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# ngspice in batch mode; a non-zero exit or an error line fails
proc check::ngspice {deck} {
    set dir [file dirname $deck]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '[file tail $deck]'" 2>@1} log]} {
        error "ngspice failed on $deck: [string range $log end-600 end]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\b|could not find|no such vector|not available} $line]} {
            error "ngspice on $deck: $line"
        }
    }
    return $log
}

# name = value lines printed by a run
proc check::figures {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc check::summary {} {
    variable passed
    variable failed
    puts "RESULT [llength $passed] [llength $failed]"
    foreach item $failed {
        puts "FAILED [lindex $item 0]"
    }
}
