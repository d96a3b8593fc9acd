# Logic bench ran one case under every name

The first logic testbench chose its case with a `case` statement on the string from
`+case=NAME`. Icarus 13 compiled it, then printed a `%load/v` and a `%cmp/u` error at
run time, went on, and ran the first branch, a plain search, for every case. The bench
read its figures, found them right, and passed. So the start-while-busy, test-drop and
reset-pulse cases had never run. A controller whose launch had no busy term passed too,
which is how it showed.

The testbench now picks the case with an `if` chain on string equality, and the Tcl
bench fails a run whose log holds any error line, whatever vvp's exit status. The
controller without its busy term now ends its start_busy search 29913 clocks after the
first start instead of 15907, and the bench counts it as a failure.
