# Cross-conduction on 2->3 at fs_hot

Of the crossings run on the drawn core, fs_hot (fast PMOS, slow NMOS, 1.89 V, 70 C, level
rails scaled alike) came closest to a row: 2->3 conducts 0.977 pC from the 1.8 V rail into
the 1.4 V rail against the 1 pC cross-conduction row, with -32.7 ps of dead time, while
the guard still releases the p18 make 47 ps after the p14 front has switched. At ff_hot the
same transition reads 0.30 pC and -12 ps, and at the locked corners and the other
crossings it is 0.07 pC or less.

The overlap is not an early make. On 2->3 the PA pin rises past v14 while the p14 gate is
still on its way to vdrv, and p14 then conducts backwards, from the PA pin into v14, until
its gate is within a threshold of the pin. Its gate can rise no higher than vdrv, which is
v18, so p14 turns off only near the end of its gate swing. A fast, hot PMOS has the lowest
threshold, and a slow NMOS stretches the p14 break, because its penultimate stage pulls
down through NMOS.

The case is kept as a row of signoff/crossed.toml (switching bench at fs_hot). It has not
been mended: a later p18 make on 2->3 alone, or a faster p14 break, would move the
interlock timing that was set at the five locked corners, and that was not run again
here. The margin is 2%, and mismatch samples at fs_hot were not run.
