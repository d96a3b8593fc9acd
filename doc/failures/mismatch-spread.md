# Transition spread with mismatch

spread_ps is the worst distance of one transition's cell b minus cell a delay from the
mean of the 0->3 and 3->0 ones, so the trim, which aligns the 0<->3 edges, leaves it
between the cells. The aim is 4 ps in every one of six mismatch samples at tt and ss_hot
(`signoff sim signoff/mode_ladder.toml switching --corner C --samples 6 -j 2`).

## Where the spread comes from

Each transition is timed by the make path of its new level: the pick gate of the level
decoder, the decode NAND, the two front stages, the tail and the switch. The clock
branch is common to all transitions of a cell and drops out. To see which stage
matters, we ran 16 to 24 copies of each level's path at tt with mismatch on, from an
ideal clock edge to the tail's trim node (pick gate with its real repeat and select
drivers, NAND, front, tail, with the drawn core's wiring on the front and trim nets).
The sigma of one cell's delay, stage by stage, was:

| Stage | p18 | p14 | p10 | n10 | n06 |
|---|---|---|---|---|---|
| pick gate | 1.07 | 1.41 | 1.13 | 1.13 | 1.15 |
| NAND (and enable) | 0.39 | 0.33 | 0.42 | 0.76 | 0.38 |
| front | 1.97 | 1.26 | 0.57 | 0.18 | 0.44 |
| tail | 0.14 | 0.25 | 0.42 | 0.09 | 0.60 |

Two stages stand out. The pick gate was driven by the repeat inverter of the decoder
(1 um NMOS), which pulls the pick node low through the gate on every make. The p18
front sets a 285 ps make lag with a 4.7 um PMOS at l=0.15 charging the second stage's
gates, and a slow ramp makes the delay follow both that device's current and the second
stage's threshold. Sizing the lag device alone does little: a 14 um, l=0.5 device (ten
times the area) still gave 1.7 ps at a 390 ps lag, because the second stage's threshold
then takes over, and its gate loads the decode NAND.

## Changes

- The repeat inverter's NMOS is 3 um (PMOS 3 um). Its make edge into the pick gates is
  three times as strong, and the break edge stays near the old one.
- The p18 make lag comes from a 31 um, l=0.5 PMOS with its gate on vss, behind a 16 um
  switch driven by the input. The front's delay sigma fell from 2.75 to 1.04 ps at the
  same make and break times, with the second stage and so the front's output edges
  unchanged.

The switching bench at tt without mismatch read within 3 ps of the design before the
change (dead time 10.9 to 36.1 ps, guard margin 17.6 ps). The guard NAND order and the
p14 make lag were changed after that for the guard margins (see the note on dead time
over the corners).

## Results on the drawn core

| Corner | Samples 1 to 6 |
|---|---|
| tt, before the changes and the bank resize | 5.14, 11.64, 7.32, 8.06, 6.82, 5.53 ps |
| tt, p18 and repeat changes only | 4.50, 4.37, 3.21, 2.69, 3.26, 5.78 ps |
| tt | 5.62, 4.28, 3.46, 4.44, 3.95, 5.64 ps |
| ss_hot, schematic before the changes | 7.80, 5.35, 5.20, 7.74, 12.29, 9.84 ps |
| ss_hot | 7.21, 5.44, 3.40, 5.36, 3.60, 7.64 ps |

The 4 ps aim is met in four samples of twelve. The worst transition now moves between
the levels, and the p14 and tg10 makes lead: at ss_hot sample 1 is 7.2 ps on 0->2 (p14),
sample 6 is 7.6 ps on 0->1 (tg10). With mismatch the guard margin stays at 26.0 ps or
more at tt and 19.4 ps or more at ss_hot, and the up-step dead time reaches 61.0 ps at
ss_hot.

## Attempts that were dropped

1. All fronts scaled two to four times (second stages, l=0.3 lag devices), the decode
   NANDs and pick gates doubled and the n06 tail's make stack doubled. The path copies
   gave 1.16 ps for p18 and 0.69 ps for p14, but in the switching bench the larger
   front inputs slowed the decoder and the faster front outputs moved the guard
   releases, so the guard margin fell to -28 ps on 1->2 at tt.
2. The repeat inverter replaced by the 6/3 um buffer. The pick stage's sigma halved, but
   the break edge gained more than the make edge, and every dead time at tt grew by
   23 ps. A 2/3 um stage went the other way (dead time -12.6 ps, 0.26 pC).
3. The p18 and p14 fronts doubled with l=0.3 lag devices on top of the 6/3 um repeat
   buffer. Dead times at tt rose by 34 to 64 ps.

## Open

The budget is not met. Every level's path, not only p18, has to come down by about a
third, first the p14 front (1.2 ps) and the tg10 pick gate and tail, then the n06 tail.
On the p14 front the lag device behind a switch gave only 0.98 against 1.14 ps, so there
the second stage's threshold is the larger part, and its second stage has to grow with
its lag device, which moves the guard releases that its output feeds.
