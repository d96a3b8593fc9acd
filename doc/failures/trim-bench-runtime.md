# Trim bench run time

The trim bench runs one ngspice session a sample in pipe mode: test mode and the skew at
mid codes in one transient, which stops while the fit and the search run, then resumes
at the codes found. On the drawn core the circuit has about 6000 equations, and a time
point costs 20 to 26 ms of CPU (four Newton iterations, three quarters of it in device
evaluation), so the time goes with the number of time points. About a fifth of the time
points are rejected by the truncation error check. The bench prints ngspice's analysis
time of each part, which this ngspice counts in wall-clock seconds (see the note on
analysis time).

The first bench ran four sessions a sample and took 300 to 470 s on the schematic. The
single session, a 200 ps step limit, strobes only during the offset steps and two
settling symbols brought a sample on the drawn core to 220 to 240 s with the codes
unchanged and about 260 to 290 s when they moved.

## What was cut

Every change below was checked against the twelve skews before and after trim at tt
sample 1 and ss_cold sample 3, run alone with the sign-off start-up:

| Part | Before | Now |
|---|---|---|
| Test mode | 170 ns | 150 ns |
| Skew at mid codes | 145 ns | 130.5 ns |
| Skew at the codes found | 150 ns | 140 ns |
| Time points, tt sample 1 | 10945 | 10193 |
| Time points, ss_cold sample 3 (codes unchanged) | 7711 | 7220 |

- The toggle flop and the level registers start from initial conditions, so the first
  window starts at 20 ns instead of 40 ns (see the note on the toggle start).
- The comparator is strobed on one toggle phase, every second clock, with its inputs
  settled. Its seven steps fit inside the shorter test mode.
- One settling symbol after the code change instead of two. The codes are applied
  0.5 ns after the settling symbol's edge, and the first transition measured at the new
  codes comes 19.5 ns later, more than the 16 ns that test mode allows a code change.
- Both skew runs end 0.5 ns after the edge that closes their last symbol, the earliest
  point at which the skew measurement takes that symbol whole.

The twelve skews at tt sample 1 moved by 0.2 ps at most, before and after trim, and at
ss_cold sample 3 by 0.2 ps.

## What was tried and left out

| Change | Time points | Effect on the figures |
|---|---|---|
| 500 ps step limit | -4% | single skews moved by 0.4 ps |
| trtol 14 | -24% | skews at ss_cold sample 3 moved by up to 2.0 ps; no CPU saved |
| reltol 2e-3 | -22% | comparator decisions out of order |
| chgtol 1e-13 | -52% | PA delays moved by 22 ps |
| abstol 1e-11, itl4 30, maxord 3, bypass | none | |
| dropping the second cell b window | -13% of test mode | fitted selector paths moved by up to 2 ps |

The default tolerances stay. The skews are differences of edges about 1 ns long, and a
looser step control moves them by more than the rounding budget allows.

Run side by side on the drawn core with the resized banks, the same tt sample took 245 s
(10982 time points) with the bench before these changes and 231 s (10036) with it, and
its twelve skews before and after trim agreed to 0.2 ps.

## Where it stands

The runs in the README give the CPU time of every sample: 118 to 333 s, 202 s on average
over 18 samples, and 277 and 283 s for the offset tests. The bench is over the plan's
2.5 minutes a sample on average, and ff_cold sample 1 is over 5 minutes. Test mode is about half of a sample, and the
fit needs its five windows: three codes for each cell's quadratic and two windows of
each cell at the same settings for the selector paths.
