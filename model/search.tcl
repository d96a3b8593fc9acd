# Trim search on the detector model in Icarus

namespace eval search {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {model/search_tb.sv model/mode_ladder_model.sv rtl/trim_search.sv}
}

# One search with the model parameters in paramfile. overrides is a dict of
# search_tb parameters (SHIFT_EIGHTHS, FINE_STROBES, MAX_CLOCKS, HOLD_CLOCKS).
proc search::run {paramfile workdir {overrides {}}} {
    variable root
    variable sources

    file mkdir $workdir
    set workdir [file normalize $workdir]
    set image [file join $workdir search.vvp]
    set logfile [file join $workdir run.log]
    file delete -force $image $logfile

    # Compile
    set command [list iverilog -g2012 -o $image]
    dict for {name value} $overrides {
        lappend command -Psearch_tb.$name=$value
    }
    foreach source $sources {
        lappend command [file join $root $source]
    }
    if {[catch {exec {*}$command 2>@1} log]} {
        error "search: iverilog failed: [string trim $log]"
    }

    # Run
    set failed [catch {exec vvp -n $image +params=[file normalize $paramfile] 2>@1} log]
    set handle [open $logfile w]
    puts $handle $log
    close $handle
    if {$failed} {
        set messages [lsearch -all -inline -regexp [split $log \n] {FATAL|ERROR|rror:}]
        if {[llength $messages] == 0} {
            set messages [list [string range $log end-400 end]]
        }
        error "search: run failed ($logfile): [string trim [join $messages { }]]"
    }

    # Figures
    set result [dict create log $logfile]
    foreach name {code_a code_b centre centre_eighths clipped cycles} {
        if {![regexp -line "^$name = (\\d+)\\s*$" $log -> value]} {
            error "search: no $name in $logfile"
        }
        dict set result $name $value
    }
    return $result
}
