# Dead time over the corners

Dead time is the new switch's on time minus the old switch's off time, both taken where a
gate crosses its threshold at the actual source. The make lags of the driver fronts set
the on times, and the off-sense guard only backs them up: it senses each switch at the
input of its penultimate stage and releases the new make at least 15 ps ahead of every
make node at every corner and crossing on the drawn core (guard margin). Because every
pair of levels occurs, the breaks of the three lower switches are balanced against each
other and each make against the latest of them.

## Results on the drawn core

Switching bench, both cells from the drawn core's merged extraction, no mismatch,
`signoff sim signoff/mode_ladder.toml switching --corner C` (crossings with `--at`):

| Corner | Up-step dead time | Guard margin | Cross-conduction | Down-step dead time | Droop | spread_ps |
|---|---|---|---|---|---|---|
| tt | 14.7 (2->3) to 40.4 ps (1->2) | 30.5 ps (1->2) | 0 pC | -40.7 ps and up | 84.5% | 1.05 ps |
| ss_hot | 15.2 (2->3) to 56.1 ps (1->2) | 25.6 ps (1->2) | 0 pC | -63.7 ps and up | 88.3% | 1.13 ps |
| ss_cold | 50.2 (0->3) to 82.6 ps (1->2) | 15.8 ps (0->1) | 0 pC | -40.4 ps and up | 98.2% | 2.15 ps |
| ff_hot | -12.0 (2->3) to 40.1 ps (0->2) | 26.1 ps (1->2) | 0.30 pC | -44.2 ps and up | 76.7% | 2.18 ps |
| ff_cold | 1.8 (2->3) to 40.5 ps (0->2) | 35.2 ps (0->1) | 0 pC | -38.4 ps and up | 82.9% | 0.33 ps |
| ss, 1.89 V, -20 C | 14.4 (2->3) to 58.3 ps (1->2) | 32.9 ps (0->1) | 0 pC | -37.8 ps and up | 88.3% | 1.45 ps |
| ff, 1.71 V, 70 C | 16.0 (2->3) to 51.3 ps (0->3) | 18.1 ps (1->2) | 0 pC | -41.4 ps and up | 87.1% | 1.17 ps |

Level error, rise and fall are met everywhere. Two steps are needed on top of the
retimed drivers. With the resized trim banks the tg10 release on 0->1 came 4.7 ps ahead
of its make at ss_cold, with a margin 11.8 ps smaller in cell a than in cell b, because
the n06 sense input sat in the middle of its NAND stack, whose upper node keeps the
charge of earlier levels. That input now sits next to the output. The 1->2 release at
ss_hot then came 6.3 ps ahead of the p14 make, so the p14 make lag device went from 6.9
to 6.4 um.

Up-steps outside 0 to 60 ps: at ss_cold 0->1, 1->2, 2->3 and 1->3 (69 to 83 ps), and at
ff_hot 2->3 (-12 ps, 0.30 pC). The ss_cold steps follow the thresholds as described
below, and 2->3 at ff_hot is the other end of the same spread (81 ps from ff_hot to
ss_cold).

## Results on the schematic

Switching bench, both cells, no mismatch, `signoff sim signoff/mode_ladder.toml switching
--corner C --schematic`, before the drawn core:

| Corner | Up-step dead time | Guard margin | Down-step dead time | Droop | spread_ps |
|---|---|---|---|---|---|
| tt | 15 (2->3) to 50 ps (1->3) | 45.6 ps | -10.3 ps and up | 80.1% | 0.68 ps |
| ss_hot | 13 (2->3) to 77 ps (1->3) | 58.7 ps | -7.1 ps and up | 87.4% | 4.55 ps |
| ss_cold | 35 (0->2) to 79 ps (1->3) | 48.2 ps | 28.3 ps and up | 85.6% | 4.05 ps |
| ff_hot | 2.2 (2->3) to 42 ps (0->3) | 40.3 ps | -20.2 ps and up | 74.9% | 0.71 ps |
| ff_cold | 14 (2->3) to 48 ps (0->3) | 44.0 ps | -13.6 ps and up | 78.5% | 0.19 ps |
| ss, 1.89 V, -20 C | 28 (2->3) to 64 ps (1->3) | 55.4 ps | 0.4 ps and up | 81.3% | 2.25 ps |
| ff, 1.71 V, 70 C | 12 (2->3) to 55 ps (0->3) | 36.7 ps | -10.2 ps and up | 82.5% | 0.51 ps |

Cross-conduction reads 0.0000 pC at every corner and crossing, and level error, rise and
fall are met.

Up-steps outside 0 to 60 ps: 0->1 at ss_cold (77 ps), 1->3 at ss_cold, ss_hot and the
ss crossing (79, 77 and 64 ps) and 0->3 at ss_hot (66 ps). The narrowest margin to the
lower end is 2->3 at ff_hot (2.2 ps).

## Attempts

Each attempt was run on a one-cell copy of the switching bench at tt, ss_cold and ff_hot,
which reads the dead times of the full bench within a few ps.

1. Make lags and break strengths in the fronts alone, on the first-pass tails. The up-steps
   fitted at tt (14 to 33 ps), but 2->3 went from -27 ps at ff_hot to 84 ps at ss_cold and
   0->1 to 181 ps at ss_cold. A PMOS switch turns off early in its rising gate swing and on
   late in its falling one where its threshold is high, so the dead times follow the
   thresholds in proportion to the gate edge times.
2. Faster last stages (p18 make 260 and 360 um, p14 break 1000 um, tg10 nfet make
   1200 um) and low-threshold make-lag devices. The last stages cut the 2->3 range over
   the corners from 111 to 52 ps. The lvt make lags went the wrong way: they slow less at
   the slow corners than the breaks they follow, so they were dropped.
3. hvt break pull-ups in the PMOS tails, which slow at the slow corners as the PMOS off
   threshold moves earlier, and a stronger tg10 nfet make (penultimate stack 56 um, guard
   driver 224 um). The hvt devices brought 2->3 inside the window at every corner. The
   stronger tg10 make brought 0->1 at ss_cold from 92 to 66 ps but pushed 1->3 out there,
   so the design keeps the smaller tg10 tail.

## What is left

- 0->1 at ss_cold. There the tg10 pfet never reaches its threshold on 0->1
  (its source is the 0.95 V rail) and the lvt nfet only at 71% of its gate swing, about
  190 ps after its make node moves. A faster tg10 nfet make is limited by its guard, see
  below.
- 1->3 at the slow corners and 0->3 at ss_hot. The p18 make comes late against every
  break at the slow corners, and the tg10 nfet, which turns off early in its falling gate
  swing where the lvt threshold is high, leads the n06 break by up to 20 ps more than at
  tt.
- The tg10 nfet make waits on its guard in practice. Its make node falls only once the
  252 um guard device is well on, and the measured guard margin, taken on the earlier of
  the two tg10 make nodes, does not show it. The guard path then carries history into that
  make: its inner stack nodes leak between uses at 70 C, and 0->1 differs by 4.6 ps
  between the cells at ss_hot (see the note on the level history). A tg10 nfet make lag
  long enough to clear its guard lengthens 0->1 at ss further.
