# Trim bench run time

The first trim bench ran four ngspice sessions a sample and took 300 to 470 s of CPU.
About 17 s of each session is spent reading the kit's models and setting up the netlist,
before any analysis. The bench now runs one session in pipe mode: test mode and the skew
at mid codes in one transient, which stops while the fit and the search run, then
resumes at the codes found. The comparator's offset is measured in the same test-mode
window as the XOR averages, with its inputs forced through 1 kOhm, since the XOR average
is read before the filter. Five test windows of one toggle period each replace the four
50 ns settings, and each skew run is the 13-symbol sequence that holds all twelve
transitions with one or four settling symbols. A sample takes about 90 s at tt when the
codes stay at 8 and about 125 s when the transient resumes.
