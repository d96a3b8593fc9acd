# Code steps that differ between transitions

Every bank of a cell takes the same code, and the trim only works if that code moves the
PA edges of all twelve transitions alike. With the first bank sizes the drawn core at tt
gave between 5.29 ps (1->2) and 9.75 ps (1->0) a code, mean 7.12 ps, against a band of
10% about the mean (`tclsh tests/run.tcl tests/test_code_step.tcl`).

## Cause

A transition's PA edge moves with the bank on the new switch's make and also with the bank
on the old switch's break, and the two shares differ from one transition to the next. We
measured them by holding four of the five banks at code 8 and stepping the fifth from 8 to
13 in cell b, in a copy of the code-step deck on the drawn core at tt. The shares, in ps a
code with the first bank sizes:

| Transition | p18 | p14 | tg10 p | tg10 n | n06 | sum | all banks |
|---|---|---|---|---|---|---|---|
| 0->1 | 0.00 | 0.00 | 0.07 | 7.83 | -0.10 | 7.80 | 7.75 |
| 1->2 | 0.00 | 7.52 | -0.04 | -3.26 | 0.00 | 4.22 | 5.29 |
| 2->3 | 7.42 | -0.92 | 0.01 | 0.01 | 0.01 | 6.53 | 7.25 |
| 3->0 | 2.48 | 0.00 | 0.00 | 0.01 | 4.70 | 7.19 | 7.27 |
| 0->2 | 0.00 | 6.71 | 0.00 | 0.00 | -0.40 | 6.31 | 6.42 |
| 2->0 | 0.00 | 1.49 | 0.00 | 0.01 | 4.39 | 5.89 | 6.08 |
| 0->3 | 6.76 | 0.00 | 0.01 | 0.01 | -0.15 | 6.63 | 6.70 |
| 3->1 | 1.56 | 0.00 | 3.73 | 2.19 | 0.00 | 7.48 | 8.25 |
| 1->3 | 7.15 | 0.01 | -0.01 | -1.34 | 0.01 | 5.82 | 5.98 |
| 3->2 | 2.48 | 4.49 | 0.00 | 0.01 | 0.00 | 6.98 | 7.37 |
| 2->1 | 0.00 | 0.80 | 1.85 | 3.95 | 0.00 | 6.60 | 7.30 |
| 1->0 | 0.00 | 0.00 | 0.09 | 9.84 | -0.11 | 9.82 | 9.75 |

Some points that were not expected:

- 1->0 moves with the tg10 nfet bank alone. The n06 bank has no share there, so the pin
  follows the tg10 nfet's break on that transition and not the n06 make.
- A slower break makes an up-step earlier (tg10 n on 1->2 and 1->3, p14 on 2->3). We
  take this to be the dip of the PA pin between break and make (see the note on PA pin
  droop from the tg10 gate), which is shorter when the break ends closer to the make.
- 0->1 and 1->0 both hang on the tg10 nfet bank, one on its make and one on its break,
  and they are 7.83 and 9.84 ps a code. No single scale factor puts both within 10% of
  one mean.
- Where a make and a break share a transition the total runs 0.4 to 1.1 ps above the
  sum of the shares.

## Attempts

Each candidate was run on the extracted core with the bank devices resized in the
netlist, then drawn.

| Attempt | Change | Result at tt |
|---|---|---|
| 1 | each bank scaled as a whole, from the shares | best fit 11.5% off the mean (1->0 and 0->1 apart), so no run |
| 2 | capacitors and both switch widths set per bank | mean 5.99 ps, 1->0 at 6.68 ps (11.5%) |
| 3 | as 2 with narrower n06 nfet switches | no run, because 0.38 um is below the nfet's smallest width |
| 4 | as 2 with the p18 pfet switches halved | both p18 shares fell by about 4%, so the pfet width is a weak knob that moves make and break alike |
| 5 | 2 refitted to its own result | passes, worst 8.8% (3->2) |

The knob that separates a bank's make from its break is the nfet switch width. Halving
it on the tg10 nfet bank alone cut the break share (1->0) by 15%, the make share (0->1)
by 11% and the negative share on 1->2 by 40%. A narrow nfet in series with the unit hides
part of the capacitor from the rising trim edge, which is the break of an NMOS tail.

## Fix

| Bank | Capacitor side (um) | nfet switch (um) | pfet switch (um) | was |
|---|---|---|---|---|
| p18 | 7.14 | 9.93 | 6.16 | 7.85, 7.4, 14.8 |
| p14 | 8.17 | 5.18 | 17.39 | 8.05, 7.5, 15 |
| tg10 p | 2.91 | 2.24 | 3.12 | 3.5, 1.8, 3.6 |
| tg10 n | 8.67 | 5.45 | 27 | 10.5, 12, 24 |
| n06 | 2.08 | 0.62 | 1.14 | 2.16, 0.68, 1.34 |

The tg10 n pfet switches stop at 27 um, because a 28 um finger puts its middle more than
15 um from the row taps (LU.3). The reference leg's copies of the p18 and n06 banks and
their wiring follow.

The drawn core at tt now gives:

| 0->1 | 1->2 | 2->3 | 3->0 | 0->2 | 2->0 | 0->3 | 3->1 | 1->3 | 3->2 | 2->1 | 1->0 | mean |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5.48 | 5.78 | 6.20 | 6.50 | 6.12 | 5.62 | 5.87 | 6.33 | 5.52 | 6.52 | 5.71 | 6.26 | 5.99 |

The bank test reads 5.39 ps a code on the rising PA edge and 5.49 ps on the falling one.

## Corners

The same deck at ss_cold and ff_hot, with the supplies and code pins at the corner's
levels, gives the steps below (ps a code). The band still holds only at tt.

| Corner | 0->1 | 1->2 | 2->3 | 3->0 | 0->2 | 2->0 | 0->3 | 3->1 | 1->3 | 3->2 | 2->1 | 1->0 | mean |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 7.21 | 8.32 | 8.62 | 8.79 | 8.51 | 6.36 | 8.09 | 8.98 | 7.90 | 9.15 | 7.04 | 8.22 | 8.10 |
| ss_cold, first sizes | 10.41 | 8.14 | 10.23 | 9.60 | 8.94 | 6.66 | 9.29 | 11.18 | 8.33 | 9.90 | 8.01 | 13.07 | 9.48 |
| ff_hot | 4.18 | 4.21 | 4.38 | 4.97 | 4.62 | 4.58 | 4.30 | 4.44 | 3.86 | 4.92 | 4.28 | 4.84 | 4.46 |
| ff_hot, first sizes | 5.84 | 3.99 | 5.35 | 5.50 | 4.80 | 4.95 | 4.98 | 5.88 | 4.30 | 5.41 | 5.64 | 7.57 | 5.35 |

The worst case is 2->0 at ss_cold, 21% under the mean. The n06 bank's share of 2->0
falls from 4.01 ps a code at tt to 3.48 ps at ss_cold, while its share of 3->0 rises
from 4.25 to 4.69 ps and the other banks' shares rise by about a third. In the waveforms
at ss_cold the trim node tr06 moves by the same 11 ps over the five codes on both
transitions, and the guard releases the n06 make 95 ps later on 2->0 than on 3->0,
behind the slower p14 break. Both old switches are off by the time the n06 gate crosses
mid-swing (the p18 gate is at 1.41 V then). Even so, the pin moves 44 ps on 3->0 and
32 ps on 2->0, so the loss arises between the n06 gate and the pin, where 3->0 has the
larger swing. We have not traced it further. No bank size can lift 2->0 at ss_cold alone,
because the n06 bank serves 3->0 and 2->0 alike, and the p14 break share is too weak a
lever to make up 20%.
