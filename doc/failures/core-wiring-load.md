# Drawn core loads its gates far above the schematic estimates

The first extracted runs of both cells gave the same level error at tt (60.64 mV) and the
same drop at ss_hot (59.65 mV) as the schematic, but cross-conduction rose from 0.17 pC
to 4.9 pC (limit 1 pC), with the dead time going from -33 ps to -417 ps and the fall
time from 0.41 ns to 0.54 ns. The extraction holds 14.6 pF of wiring. On the switch gates
it is 0.2 to 1.6 pF (g10n 1.6 pF, g14 0.97 pF, g18 0.84 pF, g10p 0.43 pF, g06 0.22 pF),
where the schematic carried 40 to 250 fF, and about 0.25 pF on each rel net and up to
0.5 pF on the trim nodes.

Most of the gate load is the m1 gate strips that run the full length of every array row
next to the source and drain bars, a quarter each to the PA bus and to the rail, and the
poly over field to the substrate. Moving the m4 bars off the gate strips and keeping the
array strips on m1 alone took off only 10%, and the switching bench at tt still gave
4.8 pC and -414 ps. The guard sits below the arrays and reaches
the tails through the vertical lane, so its sense and release nets are 150 to 300 um
long.

Open: the guard and the tails need to move next to the arrays they serve, and the gate
strips need to be shorter (more, shorter rows fed from both ends) before the core can
hold the cross-conduction row.
