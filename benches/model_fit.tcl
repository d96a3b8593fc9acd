# Fits of the switching cells' model from block simulations and waveforms

source [file join [file dirname [info script]] measure.tcl]

namespace eval modelfit {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # device, its gate column, PMOS or not, and the level of its rail
    variable devices {
        p18 {gate g18 pmos 1 level 3}
        p14 {gate g14 pmos 1 level 2}
        p10 {gate g10p pmos 1 level 1}
        n10 {gate g10n pmos 0 level 1}
        n06 {gate g06 pmos 0 level 0}
    }
    variable rails {06 10 14 18}
    variable law_names {vt body drive alpha kappa lambda soft gamma}

    # front inputs of switch_core that turn on each level's switch and no other
    variable fronts {
        0 {f18 vdrv f14 vdrv f10p vdrv f10n 0 f06 vdrv}
        1 {f18 vdrv f14 vdrv f10p 0 f10n vdrv f06 0}
        2 {f18 vdrv f14 0 f10p vdrv f10n 0 f06 0}
        3 {f18 0 f14 vdrv f10p vdrv f10n 0 f06 0}
    }

    # AC point of the capacitance and gate coupling runs
    variable frequency 1e9

    # DC grid of the current law, V
    variable gate_step 0.1
    variable pa_low 0.4
    variable pa_step 0.05
}

# One ngspice batch run of a deck in dir; returns its log and the CPU seconds it took
proc modelfit::batch {dir deck} {
    set failed [catch {exec sh -c "cd '$dir' && exec /usr/bin/time -f 'cpu %U %S' ngspice -b '$deck' 2>&1"} log]
    set handle [open [file join $dir [file rootname $deck].log] w]
    puts $handle $log
    close $handle
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $log -> user system]} {
        error "no cpu time from ngspice on $deck: [string range $log end-300 end]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small|no such vector|singular matrix} $line]} {
            error "ngspice, $deck: $line"
        }
    }
    if {$failed} {
        error "ngspice on $deck failed: [string range $log end-300 end]"
    }
    return [list $log [expr {$user + $system}]]
}

# A finite number as ngspice prints it (not nan or inf)
proc modelfit::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc modelfit::gates_of {level} {
    variable devices
    set result {}
    dict for {name info} $devices {
        if {[dict get $info level] == $level} {
            lappend result $name
        }
    }
    return $result
}

proc modelfit::gate_on {device vdrv} {
    variable devices
    return [expr {[dict get $devices $device pmos] ? 0.0 : $vdrv}]
}

proc modelfit::gate_off {device vdrv} {
    variable devices
    return [expr {[dict get $devices $device pmos] ? $vdrv : 0.0}]
}

# Text of a netlist with its .include files read in place
proc modelfit::netlist_text {file {depth 0}} {
    if {![file isfile $file]} {
        error "netlist $file is missing"
    }
    if {$depth > 8} {
        error "netlist $file: includes nested too deep"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set path [file join [file dirname $file] $name]
            lappend result [netlist_text $path [expr {$depth + 1}]]
        } else {
            lappend result $line
        }
    }
    return [join $result \n]
}

# The switch devices of the extracted switch_core, one line each: those with a drain or
# source on the pin. Returns a dict from device name to its line.
proc modelfit::array_devices {netlist} {
    variable devices
    set text [netlist_text $netlist]
    set inside 0
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "switch_core"}]
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^[xm]} [lindex $words 0]]} {
            continue
        }
        lassign $words - drain gate source
        if {$drain ne "pa" && $source ne "pa"} {
            continue
        }
        set name ""
        dict for {device info} $devices {
            if {[dict get $info gate] eq $gate} {
                set name $device
            }
        }
        if {$name eq ""} {
            error "switch_core device on the pin has gate $gate, not a switch gate: $line"
        }
        if {[dict exists $found $name]} {
            error "switch_core has two devices on the pin with gate $gate"
        }
        dict set found $name $line
    }
    if {[dict size $found] != [dict size $devices]} {
        error "switch_core in $netlist has [dict size $found] switch devices on the pin, expected [dict size $devices]"
    }
    return $found
}

# DC deck of the extracted switch devices alone, for the current law: each gate swept
# with the pin, the others off. rails is a list of the four level voltages.
proc modelfit::arrays_deck {header netlist vdrv rails} {
    variable devices
    variable gate_step
    variable pa_low
    variable pa_step
    set lines [list "mode-ladder switch arrays from the extracted core, current law" ".include $header" \
        ".subckt arrays pa g18 g14 g10p g10n g06 v18 v14 v10 v06 vdrv vss"]
    dict for {name line} [array_devices $netlist] {
        lappend lines $line
    }
    lappend lines .ends "vdrv vdrv 0 $vdrv" "vpa pa 0 1.0"
    foreach name {06 10 14 18} value $rails {
        lappend lines "v$name v$name 0 $value"
    }
    dict for {name info} $devices {
        lappend lines "vg_$name [dict get $info gate] 0 [gate_off $name $vdrv]"
    }
    lappend lines "xarrays pa g18 g14 g10p g10n g06 v18 v14 v10 v06 vdrv 0 arrays" \
        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    set top [expr {$vdrv + 0.15}]
    dict for {name info} $devices {
        lappend lines "dc vg_$name -0.1 [expr {$vdrv + 0.1}] $gate_step vpa $pa_low $top $pa_step" \
            "wrdata iv_$name.dat i(vpa)" "destroy all"
    }
    lappend lines "rusage time" .endc .end
    return [join $lines \n]
}

# AC deck of switch_core: one copy with its gates forced by sources for the pin
# capacitance and each gate's coupling into the pin, one with its own tails for the
# gates' pull by the pin
proc modelfit::core_deck {header netlist vdrv rails} {
    variable devices
    variable fronts
    variable frequency
    set levels $rails
    set lines [list "mode-ladder switch core block runs for the model" \
        ".include $header" ".include $netlist" ".options klu"]
    lappend lines "vdrv vdrv 0 $vdrv"
    foreach name {06 10 14 18} value $levels {
        lappend lines "v$name v$name 0 $value"
    }
    foreach bit {b3 b2 b1 b0} value [list $vdrv 0 0 0] {
        lappend lines "v$bit $bit 0 $value"
    }
    foreach copy {iv ac} {
        foreach front {f18 f14 f10p f10n f06} value [list $vdrv $vdrv $vdrv 0 0] {
            lappend lines "v${copy}_$front ${copy}_$front 0 $value"
        }
        lappend lines "v${copy}_pa ${copy}_pa 0 dc 1.0 ac 0" \
            "x$copy ${copy}_f18 ${copy}_f14 ${copy}_f10p ${copy}_f10n ${copy}_f06 b3 b2 b1 b0\
             v18 v14 v10 v06 ${copy}_pa vdrv 0 switch_core"
    }
    # Channel charge runs: in window k of 200 ps the pin steps to device k's rail, its gate
    # turns on, and from 100 ps to 150 ps it turns off again; the charge into the held pin
    # over that break is what the model's channel coupling must add up to. A 4 ps step
    # gives the charges within 2% of a 1 ps one in 40% of the time.
    set pins [list 0 [lindex $levels 0]]
    set k 0
    dict for {name info} $devices {
        set t0 [expr {200e-12 * $k}]
        set pin [lindex $levels [dict get $info level]]
        lappend pins [expr {$t0 + 5e-12}] [lindex $pins end] [expr {$t0 + 15e-12}] $pin
        set off [gate_off $name $vdrv]
        set on [gate_on $name $vdrv]
        set points [list 0 $off [expr {$t0 + 20e-12}] $off [expr {$t0 + 30e-12}] $on \
                        [expr {$t0 + 100e-12}] $on [expr {$t0 + 150e-12}] $off 1 $off]
        lappend lines "vg_$name xiv.[dict get $info gate] 0 dc $off ac 0 pwl([join $points])"
        dict set windows $name [list [expr {$t0 + 90e-12}] [expr {$t0 + 190e-12}]]
        incr k
    }
    lappend pins 1 [lindex $pins end]
    set i [lsearch -glob $lines "viv_pa *"]
    lset lines $i "viv_pa iv_pa 0 dc 1.0 ac 0 pwl([join $pins])"

    lappend lines .control "set num_threads=1" \
        "tran 4p [expr {200e-12 * $k}]" "let charge = integ(i(viv_pa))"
    dict for {name window} $windows {
        lassign $window before after
        lappend lines "meas tran before_$name find charge at=$before" \
            "meas tran after_$name find charge at=$after" \
            "let q = after_$name - before_$name" "echo \"channel $name = \$&q\""
    }
    lappend lines "destroy all" "let w = [expr {2 * 3.141592653589793 * $frequency}]"

    # pin capacitance with every gate off, at each level
    lappend lines "alter viv_pa ac = 1"
    foreach level {0 1 2 3} value $levels {
        lappend lines "alter viv_pa dc = $value" "ac lin 1 $frequency $frequency" \
            "let c = -imag(i(viv_pa))/w" "echo \"pa_pf $level = \$&c\"" "destroy all"
    }
    lappend lines "alter viv_pa ac = 0"

    # each gate's coupling into the pin, off and on, with the pin at its own rail
    dict for {name info} $devices {
        set value [lindex $levels [dict get $info level]]
        lappend lines "alter viv_pa dc = $value" "alter vg_$name ac = 1"
        foreach state {off on} {
            lappend lines "alter vg_$name dc = [gate_$state $name $vdrv]" \
                "ac lin 1 $frequency $frequency" "let c = imag(i(viv_pa))/w" \
                "echo \"coupling $name $state = \$&c\"" "destroy all"
        }
        lappend lines "alter vg_$name dc = [gate_off $name $vdrv]" "alter vg_$name ac = 0"
    }

    # each gate's pull by the pin through its coupling, held by its own tail, at every
    # level; one pole fitted at one frequency
    lappend lines "alter vac_pa ac = 1"
    foreach level {0 1 2 3} value $levels {
        lappend lines "alter vac_pa dc = $value"
        dict for {front state} [dict get $fronts $level] {
            lappend lines "alter vac_$front dc = [expr {$state eq "vdrv" ? $vdrv : 0}]"
        }
        lappend lines "ac lin 1 $frequency $frequency"
        dict for {name info} $devices {
            lappend lines "let inverse = 1/v(xac.[dict get $info gate])" \
                "let k = 1/real(inverse)" "let tau = -real(inverse)/(w*imag(inverse))" \
                "echo \"gate $name $level = \$&k \$&tau\""
        }
        lappend lines "destroy all"
    }
    lappend lines "rusage time" .endc .end
    return [join $lines \n]
}

# Figures echoed by the block deck: a dict of pa_pf, coupling and gate lists
proc modelfit::core_figures {log} {
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^pa_pf (\d) = (\S+)$} $line -> level value]} {
            dict set result pa_pf $level $value
        } elseif {[regexp {^coupling (\w+) (off|on) = (\S+)$} $line -> name state value]} {
            dict set result coupling $name $state $value
        } elseif {[regexp {^channel (\w+) = (\S+)$} $line -> name value]} {
            dict set result channel $name $value
        } elseif {[regexp {^gate (\w+) (\d) = (\S+) (\S+)$} $line -> name level k tau]} {
            dict set result gate $name $level [list $k $tau]
        }
    }
    foreach key {pa_pf coupling gate channel} {
        if {![dict exists $result $key]} {
            error "the block run printed no $key figures"
        }
    }
    foreach value [concat [dict values [dict get $result pa_pf]]] {
        if {![number $value]} {
            error "pin capacitance '$value' is not a number"
        }
    }
    return $result
}

# Capacitance and gate coupling parameters from the block figures
proc modelfit::capacitances {figures vdrv} {
    variable devices
    set params [dict create]
    set sum 0.0
    foreach level {0 1 2 3} {
        if {![dict exists $figures pa_pf $level]} {
            error "no pin capacitance at level $level"
        }
        set sum [expr {$sum + [dict get $figures pa_pf $level]}]
    }
    dict set params pa_pf [expr {$sum / 4 * 1e12}]
    dict for {name info} $devices {
        foreach state {off on} {
            if {![dict exists $figures coupling $name $state]} {
                error "no $state coupling of $name"
            }
            set value [dict get $figures coupling $name $state]
            if {![number $value] || $value <= 0} {
                error "$name $state coupling '$value' is not a positive number"
            }
            dict set params ${name}_coupling_${state}_pf [expr {$value * 1e12}]
        }

        # gate swing over which the channel's coupling acts, from the break's charge
        # the gate rises to break a PMOS and falls to break an NMOS
        set charge [dict get $figures channel $name]
        if {![number $charge]} {
            error "$name break charge '$charge' is not a number"
        }
        set charge [expr {[dict get $info pmos] ? $charge : -$charge}]
        if {$charge <= 0} {
            error "$name break couples [format %.3g $charge] C into the pin, against its gate's swing"
        }
        set span [expr {($charge * 1e12 - [dict get $params ${name}_coupling_off_pf] * $vdrv)
                        / ([dict get $params ${name}_coupling_on_pf] - [dict get $params ${name}_coupling_off_pf])}]
        if {$span <= 0} {
            error "$name break charge [format %.3g $charge] C is less than its off coupling gives"
        }
        dict set params ${name}_channel_v $span

        # on at its own level, off averaged over the others
        set off_k {}
        set off_tau {}
        foreach level {0 1 2 3} {
            if {![dict exists $figures gate $name $level]} {
                error "no gate coupling of $name at level $level"
            }
            lassign [dict get $figures gate $name $level] k tau
            if {![number $k] || ![number $tau] || $k <= 0 || $tau <= 0} {
                error "$name gate coupling at level $level is '$k $tau', expected positive numbers"
            }
            if {$level == [dict get $info level]} {
                dict set params ${name}_gate_k_on $k
                dict set params ${name}_gate_tau_on_ps [expr {$tau * 1e12}]
            } else {
                lappend off_k $k
                lappend off_tau $tau
            }
        }
        dict set params ${name}_gate_k_off [expr {[::tcl::mathop::+ {*}$off_k] / 3.0}]
        dict set params ${name}_gate_tau_off_ps [expr {[::tcl::mathop::+ {*}$off_tau] / 3.0 * 1e12}]
    }
    return $params
}

# Current into the pin of one device, as mode_ladder_model computes it
proc modelfit::law {p pmos vdrv gate rail pa} {
    lassign $p vt body drive alpha kappa lambda soft gamma
    if {$pmos} {
        set source [expr {max($rail, $pa)}]
        set vov [expr {$source - $gate - ($vt + $body * ($vdrv - $source))}]
    } else {
        set source [expr {min($rail, $pa)}]
        set vov [expr {$gate - $source - ($vt + $body * $source)}]
    }
    set vov [expr {$vov > 30 * $soft ? $vov : $soft * log(1.0 + exp($vov / $soft))}]
    if {$vov < 1e-9} {
        return 0.0
    }
    set vds [expr {abs($rail - $pa)}]
    set x [expr {$vds / ($kappa * pow($vov, $gamma))}]
    set current [expr {$drive * pow($vov, $alpha) * ($x < 1.0 ? $x * (2.0 - $x) : 1.0) * (1.0 + $lambda * $vds)}]
    return [expr {$pa > $rail ? -$current : $current}]
}

# Points {gate pa current} of one device from its DC grid file
proc modelfit::iv_points {file vdrv} {
    variable gate_step
    variable pa_low
    variable pa_step
    if {![file isfile $file]} {
        error "DC grid file $file is missing"
    }
    set handle [open $file]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set gates {}
    set currents {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            error "$file: not a row of two numbers: '$line'"
        }
        lappend gates [lindex $line 0]
        lappend currents [lindex $line 1]
    }
    # the gate sweep is the inner one; it starts again where the gate falls
    set count [llength $gates]
    for {set k 1} {$k < [llength $gates]} {incr k} {
        if {[lindex $gates $k] < [lindex $gates $k-1]} {
            set count $k
            break
        }
    }
    if {$count < 3 || [llength $gates] % $count != 0 || [llength $gates] / $count < 3} {
        error "$file: [llength $gates] rows, not a whole number of $count-point gate sweeps"
    }
    set points {}
    set k 0
    foreach gate $gates current $currents {
        set pa [expr {$pa_low + $pa_step * ($k / $count)}]
        lappend points [list $gate $pa $current]
        incr k
    }
    return $points
}

# Least-squares fit of the current law by Levenberg-Marquardt, each point weighted by
# its own size with a floor of 2% of the largest current, so the linear region near the
# rail counts as much as saturation
proc modelfit::fit_law {points pmos vdrv rail} {
    set largest 0.0
    foreach point $points {
        set largest [expr {max($largest, abs([lindex $point 2]))}]
    }
    if {$largest <= 0} {
        error "the device carries no current"
    }
    set floor [expr {min(0.02 * $largest, 2e-3)}]
    set p [list 0.7 0.1 [expr {$pmos ? 0.3 : 1.0}] 1.4 0.8 0.1 0.05 0.7]
    set residuals [law_residuals $points $p $pmos $vdrv $rail $floor]
    set error [sum_squares $residuals]
    set damping 0.01
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        # Jacobian by forward differences
        set columns {}
        for {set q 0} {$q < 8} {incr q} {
            set step [expr {1e-5 * max(1.0, abs([lindex $p $q]))}]
            set trial $p
            lset trial $q [expr {[lindex $p $q] + $step}]
            set shifted [law_residuals $points $trial $pmos $vdrv $rail $floor]
            lappend columns [lmap a $shifted b $residuals {expr {($a - $b) / $step}}]
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < 8} {incr i} {
            set row {}
            for {set j 0} {$j < 8} {incr j} {
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $columns $i] r $residuals {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }
        set improved 0
        while {$damping < 1e8} {
            set damped $normal
            for {set i 0} {$i < 8} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $damping) + 1e-12}]
            }
            set trial [lmap a $p b [solve $damped $gradient] {expr {$a + $b}}]
            lset trial 3 [expr {max([lindex $trial 3], 0.5)}]
            lset trial 4 [expr {max([lindex $trial 4], 0.05)}]
            lset trial 6 [expr {min(max([lindex $trial 6], 0.005), 0.2)}]
            lset trial 7 [expr {min(max([lindex $trial 7], -1.0), 3.0)}]
            set next [law_residuals $points $trial $pmos $vdrv $rail $floor]
            set trial_error [sum_squares $next]
            if {$trial_error < $error} {
                set converged [expr {$error - $trial_error < 1e-9 * $error}]
                set p $trial
                set residuals $next
                set error $trial_error
                set damping [expr {$damping * 0.3}]
                set improved 1
                break
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$improved || $converged} {
            break
        }
    }
    return [list $p [expr {sqrt($error / [llength $points])}]]
}

proc modelfit::law_residuals {points p pmos vdrv rail floor} {
    set result {}
    foreach point $points {
        lassign $point gate pa current
        lappend result [expr {([law $p $pmos $vdrv $gate $rail $pa] - $current) / ($floor + abs($current))}]
    }
    return $result
}

proc modelfit::sum_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Gaussian elimination with partial pivoting
proc modelfit::solve {m v} {
    set n [llength $v]
    for {set i 0} {$i < $n} {incr i} {
        lset m $i [concat [lindex $m $i] [lindex $v $i]]
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $m $r $c]) > abs([lindex $m $pivot $c])} {
                set pivot $r
            }
        }
        if {abs([lindex $m $pivot $c]) < 1e-300} {
            error "singular fit"
        }
        set row [lindex $m $pivot]
        lset m $pivot [lindex $m $c]
        lset m $c $row
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} {
                continue
            }
            set f [expr {[lindex $m $r $c] / double([lindex $m $c $c])}]
            if {$f == 0} {
                continue
            }
            for {set k $c} {$k <= $n} {incr k} {
                lset m $r $k [expr {[lindex $m $r $k] - $f * [lindex $m $c $k]}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {[lindex $m $i $n] / double([lindex $m $i $i])}]
    }
    return $x
}

# Current-law parameters of every device from the DC grid files in dir; also returns
# each fit's rms error as a share of the weighted current
proc modelfit::currents {dir vdrv rails} {
    variable devices
    variable law_names
    set params [dict create]
    set quality [dict create]
    dict for {name info} $devices {
        set points [iv_points [file join $dir iv_$name.dat] $vdrv]
        set rail [lindex $rails [dict get $info level]]
        lassign [fit_law $points [dict get $info pmos] $vdrv $rail] p rms
        foreach key $law_names value $p {
            dict set params ${name}_$key $value
        }
        dict set quality $name $rms
    }
    return [list $params $quality]
}

# Pull of the pin on one gate through its coupling, as the model integrates it: the gate
# follows the pin's steps by k and relaxes with tau, both taken between their off and
# on values by how far the device conducts. Returns the deviation at every sample.
proc modelfit::pull {params device times gates pins vdrv rail} {
    variable law_names
    variable devices
    set p [lmap name $law_names {dict get $params ${device}_$name}]
    set pmos [dict get $devices $device pmos]
    foreach name {k_off tau_off_ps k_on tau_on_ps} {
        set $name [dict get $params ${device}_gate_$name]
    }

    # overdrive of the on state, where the block run measured the on values
    lassign $p vt body
    set soft [lindex $p 6]
    if {$pmos} {
        set vov_on [expr {$rail - ($vt + $body * ($vdrv - $rail))}]
    } else {
        set vov_on [expr {$vdrv - $rail - ($vt + $body * $rail)}]
    }
    set delta 0.0
    set result [list 0.0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            gate [lrange $gates 0 end-1] v0 [lrange $pins 0 end-1] v1 [lrange $pins 1 end] {
        if {$pmos} {
            set source [expr {max($rail, $v0)}]
            set vov [expr {$source - $gate - ([lindex $p 0] + [lindex $p 1] * ($vdrv - $source))}]
        } else {
            set source [expr {min($rail, $v0)}]
            set vov [expr {$gate - $source - ([lindex $p 0] + [lindex $p 1] * $source)}]
        }
        set on [expr {min((1.0 + exp(-$vov_on / $soft)) / (1.0 + exp(-$vov / $soft)), 1.0)}]
        set k [expr {$k_off + ($k_on - $k_off) * $on}]
        set tau [expr {($tau_off_ps + ($tau_on_ps - $tau_off_ps) * $on) * 1e-12}]
        set h [expr {$t1 - $t0}]
        set decay [expr {exp(-$h / $tau)}]
        set delta [expr {$delta * $decay + $k * ($v1 - $v0) * $tau / $h * (1.0 - $decay)}]
        lappend result $delta
    }
    return $result
}

# Gate edges of one cell from its waveforms. For each transition and moving gate: the
# time of its 50% crossing after the clock edge, the times from 10% to 50% (lead) and
# from 50% to 90% (tail), and from 3% to 10% (start) and 90% to 97% (end), in ps. The
# pin pulls each gate through its coupling, and the model adds that pull to the edges
# it is given, so the pull is taken off the recorded gate before the edge is read.
# only limits the fit to some gates.
proc modelfit::edges {data cell params {only {}}} {
    variable devices
    variable rails
    set times [measure::column $data time]
    set pins [measure::column $data pa_$cell]
    set result [dict create]
    set vdrv [dict get $params vdrv]
    foreach window [measure::transitions $data $cell] {
        set start [dict get $window start]
        set end [dict get $window end]
        set from [dict get $window old]
        set to [dict get $window level]
        set first [lsearch -sorted -real -bisect $times $start]
        set last [expr {[lsearch -sorted -real -bisect $times $end] + 1}]
        set stamps [lrange $times $first $last]
        foreach device [concat [gates_of $from] [gates_of $to]] {
            set gate [dict get $devices $device gate]
            if {[llength $only] > 0 && $gate ni $only} {
                continue
            }
            set values [lrange [measure::column $data ${cell}_$gate] $first $last]
            set rail [dict get $params rail_[lindex $rails [dict get $devices $device level]]_v]
            set deviation [pull $params $device $stamps $values [lrange $pins $first $last] $vdrv $rail]
            set values [lmap v $values d $deviation {expr {$v - $d}}]
            set v0 [measure::at $stamps $values $start]
            set v1 [measure::settled $stamps $values $end]
            set swing [expr {$v1 - $v0}]
            if {abs($swing) < 0.5 * $vdrv} {
                error "[measure::describe $window]: gate $gate swings [format %.3f $swing] V"
            }
            set direction [expr {$swing > 0 ? "rise" : "fall"}]
            set slice [measure::slice $stamps $values $start $end]
            set after $start
            set crossings {}
            foreach fraction {0.03 0.1 0.5 0.9 0.97} {
                set t [measure::crossing $slice [expr {$v0 + $fraction * $swing}] $direction $after]
                if {$t eq ""} {
                    error "[measure::describe $window]: gate $gate never reaches [expr {int(100 * $fraction)}]% of its swing"
                }
                lappend crossings $t
                set after $t
            }
            lassign $crossings t03 t10 t50 t90 t97
            dict set result ${cell}_$from${to}_${gate}_ps [expr {($t50 - $start) * 1e12}]
            dict set result ${cell}_$from${to}_${gate}_lead_ps [expr {($t50 - $t10) * 1e12}]
            dict set result ${cell}_$from${to}_${gate}_tail_ps [expr {($t90 - $t50) * 1e12}]
            dict set result ${cell}_$from${to}_${gate}_start_ps [expr {($t10 - $t03) * 1e12}]
            dict set result ${cell}_$from${to}_${gate}_end_ps [expr {($t97 - $t90) * 1e12}]
        }
    }
    return $result
}
