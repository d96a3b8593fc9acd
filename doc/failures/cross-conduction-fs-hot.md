# Cross-conduction on 2->3 at fs_hot

Of the crossings run on the drawn core, fs_hot (fast PMOS, slow NMOS, 1.89 V, 70 C, level
rails scaled alike) came closest to a row: 2->3 conducts 0.977 pC from the 1.8 V rail into
the 1.4 V rail against the 1 pC cross-conduction row, with -32.7 ps of dead time, while
the guard still releases the p18 make 47 ps after the p14 front has switched. At ff_hot the
same transition reads 0.30 pC and -12 ps, and at the locked corners and the other
crossings it is 0.07 pC or less.

The cell a waveforms of that run show the overlap. At 60.78 ns the p18 gate has fallen to
1.54 V and the p14 gate has only started to rise (0.20 V). At 60.85 ns p18 is fully on
(gate 0.61 V, 128 mA from the 1.8 V pin) while the p14 gate is at 1.17 V, about a threshold
below v14, and the PA pin has passed v14 (1.54 V), so p14 now conducts backwards from the
pin into v14; 17 mA flows into the 1.4 V pin. The p14 gate takes about 130 ps to cross its
swing against about 70 ps for the p18 make. Part of the 17 mA is p14's own gate current
through its gate-source capacitance, which the measurement counts while p14 conducts, so
0.977 pC bounds the channel charge from above. We have not split the two parts.

The case is kept as a row of signoff/crossed.toml (switching bench at fs_hot). It has not
been mended: a later p18 make on 2->3 alone, or a faster p14 break, would move the
interlock timing that was set at the five locked corners, and that was not run again
here. The margin is 2%, and mismatch samples at fs_hot were not run.
