# Bank steps on the drawn core

A sweep of cell a through all 16 codes at tt, with the delay taken from the clock edge at
the cell to the middle of its PA swing, gives different steps on the drawn core and on the
schematic (`tclsh doc/plots/bank_sweep.tcl` on the run folders of `signoff sim
signoff/mode_ladder.toml switching --corner tt`, with and without `--schematic`):

| Core | Rise, ps a code | Fall, ps a code | Rise and fall apart | Rise step 7 to 8 | Rise steps |
|---|---|---|---|---|---|
| Schematic | 5.30 | 5.48 | 3% | 5.32 ps | 4.3 to 6.9 ps |
| Drawn, extracted | 5.73 | 6.55 | 13% | 4.02 ps | 4.0 to 6.6 ps |

On the drawn core the falling edge (the n06 make on 3 to 0) moves 13% more a code than the
rising one (the p18 make on 0 to 3), against the 10% that the bank test asks of the
schematic. The rising steps are also smallest where the upper bits change (5.06 ps at 3 to
4, 4.02 ps at 7 to 8, 4.54 ps at 11 to 12), which is where the searches end (every
code of the 100-sample record at tt lies between 6 and 10, most at 8). The schematic's falling step from 0 to 1 is only 1.1 ps,
which the drawn core does not show (6.66 ps).

## Cause

Not traced. The two netlists differ only in `switch_core`, whose extraction adds the
wiring capacitance of the tails, the bank lines and the MIM top-plate drops, so the split
comes from the drawing. Which nets carry it has not been measured.

## Fix

None yet: the circuits and the drawing were frozen for this work. A sweep of the five banks
one at a time on the extracted core, as in the note on code steps that differ between
transitions, would show which bank and which bit lose weight. The trim bench's own fit
shows the same split with mismatch (cell a 5.51 ps rising and 7.02 ps falling at tt,
sample 1 of the 100-sample run).
