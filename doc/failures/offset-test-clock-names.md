# Offset test stopped the comparator

The first runs of the trim test with one cell's clock 30 ps late found no comparator
decision. The test gave each cell its own clock as a global node named `clk_b`, and the
StrongARM's inverted clock has the same local name, so the two were joined and the
comparator never evaluated. The test clocks are now named `bench_clock_a` and
`bench_clock_b`. An earlier version had loaded the late clock's buffer with one cell
against two loads on the other, which shortened the offset by about 9 ps; each cell now
has a buffer of its own.
