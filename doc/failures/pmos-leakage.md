# Power-down current at ff_hot

The standby bench read 111 uA at ff_hot against the 30 uA row. The PA pin sits at 0 V in
power-down, so the p18 array sees 1.89 V across it with its gate at the source, and
pfet_01v8 at l=0.15 leaks 20 nA/um there (34 uA a cell); the drivers' off PMOS added
40 uA. At l=0.18 the same device leaks 0.05 nA/um for 19% more on-resistance, so every
PMOS switch and every driver and decoder PMOS moved to l=0.18, with p18 widened to
2900 um and p14 to 3600 um. The standby bench now gives 2.8 uA stopped and 22 uA clocked.
