# LEF abstract of the drawn core (make layout)
gds read build/gds/switch_core.gds
load switch_core
select top cell

# ports in the schematic's order
set ports {}
set f [open cells/switch_core.spice]
while {[gets $f line] >= 0} {
    if {[regexp {^\.subckt\s+switch_core\s+(.*)$} $line -> list]} { set ports $list }
}
close $f
if {[llength $ports] == 0} { error "no switch_core in the core schematic" }

# The drawing also labels inner nets for probing, so every label is made a port and the
# ones that are not the schematic's are taken back.
port makeall
set labelled {}
for {set i [port first]} {$i >= 0 && $i <= [port last]} {incr i} {
    if {![catch {port $i name} name]} { lappend labelled $name }
}
foreach name [lsort -unique $labelled] {
    if {$name ni $ports} { port $name remove }
}

set index 1
foreach name $ports {
    if {$name ni $labelled} { error "port $name has no label in the drawn core" }
    port $name index $index
    incr index
    switch -glob -- $name {
        f* - b* { port $name class input; port $name use signal }
        vss { port $name class inout; port $name use ground }
        pa { port $name class output; port $name use power }
        default { port $name class inout; port $name use power }
    }
}

file mkdir build/lef
lef write build/lef/switch_core.lef -hide
quit -noprompt
