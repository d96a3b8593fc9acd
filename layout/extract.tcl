# flat extraction of the drawn core with its wiring capacitance (make layout)
gds read build/gds/switch_core.gds
load switch_core
flatten switch_core_flat
load switch_core_flat
cd build/extracted
extract style ngspice()
extract do local
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o switch_core_flat.spice
quit -noprompt
