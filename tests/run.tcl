#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl in its own tclsh, a few at a time

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set files [lsort [glob -nocomplain tests/test_*.tcl]]
if {[llength $argv] > 0} {
    set files $argv
}
if {[llength $files] == 0} {
    puts stderr "no test files found"
    exit 1
}
set jobs 4
if {[info exists env(TEST_JOBS)]} {
    set jobs $env(TEST_JOBS)
}

# listed misses: case name, then the reason
set misses {}
if {[file exists tests/misses.txt]} {
    set handle [open tests/misses.txt]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $handle
}

set pending $files
set running {}
set outputs {}
proc launch {file} {
    global running outputs
    set channel [open "| tclsh $file 2>@1" r]
    fconfigure $channel -blocking 0
    dict set running $channel $file
    dict set outputs $file ""
    fileevent $channel readable [list collect $channel]
}
proc collect {channel} {
    global running outputs finished
    set file [dict get $running $channel]
    dict append outputs $file [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status 0
        if {[catch {close $channel} message options]} {
            set status 1
            dict append outputs $file "\nCRASH $file: $message\n"
        }
        dict unset running $channel
        set finished $file
    }
}

set passed 0
set failed 0
set missed {}
set unlisted {}
set passed_names {}
while {[llength $pending] > 0 || [dict size $running] > 0} {
    while {[llength $pending] > 0 && [dict size $running] < $jobs} {
        launch [lindex $pending 0]
        set pending [lrange $pending 1 end]
    }
    vwait finished
    set text [dict get $outputs $finished]
    puts "== $finished"
    puts -nonewline $text
    set summary 0
    foreach line [split $text \n] {
        if {[regexp {^PASS (\S+)} $line -> name]} {
            incr passed
            lappend passed_names $name
        } elseif {[regexp {^FAIL ([^:]+):} $line -> name]} {
            if {[dict exists $misses $name]} {
                lappend missed $name
            } else {
                incr failed
                lappend unlisted $name
            }
        } elseif {[regexp {^RESULT } $line]} {
            set summary 1
        }
    }
    if {!$summary} {
        incr failed
        lappend unlisted "$finished (ended without a summary)"
    }
}

puts ""
foreach name $missed {
    puts "listed miss: $name ([dict get $misses $name])"
}
foreach name $unlisted {
    puts "failed: $name"
}
foreach name [dict keys $misses] {
    if {$name in $passed_names} {
        puts "note: listed miss $name passed this run"
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
