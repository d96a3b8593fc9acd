# Off-sense guard too slow for the make lag

The plan asks for a guard that releases at least 30 ps before the make edge and a dead
time of 0 to 100 ps. In the first cut the guard path (sense, NAND, guard driver, then the
last stage to the new gate's threshold) takes 130 to 190 ps after the old gate passes
mid-rail at tt. A make lag long enough for a 30 ps margin would give 250 to 300 ps of
dead time and the PA pin would droop by most of its level.

We first sized the make lag for margin and measured 150 to 330 ps of dead time at tt.
We then sped up the sense (skewed inverters and NAND stacks that trip early), the guard
drivers and the last stages, and took a short make lag, so the guard now sets the make
edge: switching bench at tt gives dead time -32 to 220 ps and guard margin -265 to
+11 ps. Cross-conduction stays below 0.2 pC because the guard still waits for every other
gate. Because a code moves every driver's bank, the guard-set edges move with the trim
too, but the trim node no longer tells the output edge exactly.

Open: a guard path near 60 ps, or a different interlock, is needed to meet both the
margin and the dead-time budget.
