#!/usr/bin/env tclsh
# Bank delay against code at cell a's PA pin: tclsh doc/plots/bank_sweep.tcl RUN OUT.txt
# RUN is a switching run folder (DIR/spec/switching/CORNER); its run.sp and cells.spice
# give the corner and the netlist with the extracted core.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root benches trim_fit.tcl]
source [file join $root benches trim.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots/bank_sweep.tcl RUN OUT.txt"
    exit 2
}
lassign $argv run out
set run [file normalize $run]

# Cell a toggles between levels 0 and 3 on every clock edge, 10 ns apart. Each code is
# set 4 ns after an edge and measured on the two edges 16 and 26 ns after it, because a
# bank unit switched on takes up to 8 ns to settle (the trim bench waits as long).
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set first_change 24
set period 30

proc change_time {k} {
    global first_change period
    return [expr {$first_change + $period * $k}]
}

# corner lines of the switching run, up to its netlist
proc header {run} {
    set handle [open [file join $run run.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    foreach line $lines {
        if {$line eq ".include cells.spice"} {
            lappend kept ".include [file join $run cells.spice]"
            return $kept
        }
        if {[regexp {^\.(param|include|option|options|temp|lib)\s} $line] || [string match "\\**" $line]} {
            lappend kept $line
        }
    }
    error "no '.include cells.spice' in [file join $run run.sp]"
}

proc deck {run end} {
    global root
    set lines [list "mode-ladder bank sweep, cell a" {*}[header $run] \
        ".include [file join $root cells switching_cell.spice]"]
    lappend lines {
* rails as in the switching bench
vdrvs rdrv 0 {vdd}
rdrv rdrv vdrv 0.1
cdrv vdrv 0 1n
v18s r18 0 {vdd}
v14s r14 0 {v14}
v10s r10 0 {v10}
v06s r06 0 {v06}
r18a r18 v18 0.2
r14a r14 v14 0.2
r10a r10 v10 0.2
r06a r06 v06 0.2
c18a v18 0 200p
c14a v14 0 200p
c10a v10 0 200p
c06a v06 0 200p

* clock and a level word that toggles 0 and 3, through kit buffers
vlog vlogic 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
vword words 0 pulse(0 {vdd} 15n 50p 50p 9.95n 20n)
xbclk clks 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
xbw words 0 0 vlogic vlogic word sky130_fd_sc_hd__buf_2
ven en 0 {vdd}
vlo lo 0 0

* code pins, set by alter
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vb0 b0 0 dc 0

xa clk en lo lo word word b3 b2 b1 b0 v18 v14 v10 v06 pa vdrv 0 switching_cell
rla pa 0 50
cla pa 0 5p
.options method=gear klu rshunt=1e12
}
    lappend lines ".tran 50p ${end}n 0 200p" ".end"
    return [join $lines \n]
}

set handle [open [file join $run run.sp]]
set text [read $handle]
close $handle
if {![regexp -line {^\.param vdd=(\S+)$} $text -> vdd] || ![regexp -line {^\* run at (.*)$} $text -> corner]} {
    error "no corner line or vdd in [file join $run run.sp]"
}
set handle [open [file join $run cells.spice]]
set core_view [expr {[regexp -line {^\* switch_core, extracted} [read $handle]] ? "drawn core (extracted)" : "core schematic"}]
close $handle

set end [expr {[change_time [expr {[llength $codes] - 1}]] + 27.5}]
set work [file join $root build plots bank_sweep_[file tail $run]]
file mkdir $work
set deckfile [file join $work session.spice]
set handle [open $deckfile w]
puts $handle [deck $run $end]
close $handle

# one session: stop at every code change, alter the code pins, resume
set channel [trim::start $deckfile]
if {[catch {
    foreach code [lrange $codes 1 end] {
        trim::command $channel "stop when time = [change_time [lsearch $codes $code]]n"
    }
    trim::command $channel run
    foreach code [lrange $codes 1 end] {
        foreach bit {3 2 1 0} {
            trim::command $channel "alter vb$bit dc = [expr {$vdd * (($code >> $bit) & 1)}]"
        }
        trim::command $channel resume
    }
    trim::command $channel "set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata sweep.dat clk vdrv pa"
} message]} {
    catch {trim::finish $channel}
    error $message
}
trim::finish $channel
set data [measure::read [file join $work sweep.dat] {time clk vdrv pa}]

# delays at the PA pin's mid level, from the clock at the cell's pin
set times [measure::column $data time]
set rows {}
foreach code $codes {
    set change [expr {[change_time [lsearch $codes $code]] * 1e-9}]
    set first [measure::settled $times [measure::column $data pa] [expr {$change + 16e-9}]]
    set second [measure::settled $times [measure::column $data pa] [expr {$change + 26e-9}]]
    set drive [measure::at $times [measure::column $data vdrv] [expr {$change + 16e-9}]]
    set fraction [expr {($first + $second) / (2.0 * $drive)}]
    set delays [trimfit::edge_delays $data pa [expr {$change + 15e-9}] [expr {$change + 27e-9}] $fraction]
    lappend rows [format "%2d %8.2f %8.2f" $code [dict get $delays rise] [dict get $delays fall]]
}

set handle [open $out w]
puts $handle "# Generated by doc/plots/bank_sweep.tcl: cell a, $core_view, $corner"
puts $handle "# PA pin at mid level after the clock edge at the cell's pin, one ngspice session, [format %.1f $trim::cpu] CPU s"
puts $handle "# code rise_ps fall_ps"
puts $handle [join $rows \n]
close $handle
puts "bank sweep, $corner: [format %.1f $trim::cpu] CPU s, in $out"
