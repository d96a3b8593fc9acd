# Untrimmed skew from guard-limited makes

The first whole sign-off run met every transistor row at tt but the trimmed skew: six
samples at tt gave 9 to 19 ps against 15 ps, and the ss samples up to 26 ps. The spread
was between transitions into the same level from different levels: at ss_hot sample 4 the
0 to 3 and 1 to 3 edges were 17 to 18 ps apart between the cells while 2 to 3 was
-2.5 ps. The guard set every make edge, so an output edge followed the old switch's break
and the guard path, whose mismatch the detector could not see, since it sensed the p18
trim node. The trim mostly left both codes at 8 because the p18 paths of the two cells
already agreed.

The guard now releases before the make (see the note on the guard path) and the detector
reads the PA pins. What the trim cannot correct is the spread of the 12 transitions'
skews about the mean of the 0 to 3 and 3 to 0 skews, which the trim bench prints as
spread_ps. Over the 26 samples run it reads 3.2 to 18.9 ps (12.0 ps at tt sample 6,
18.9 ps at ss_cold sample 6, 14.9 ps at ss_hot sample 6), against the plan's 4 ps, and it
bounds the skew after trim from below: those two ss samples end at 24.3 and 15.5 ps with
both codes at 8.

On the drawn core, with the resized banks and the retimed interlock, the spread over the
18 samples of the last runs (README) reads 1.4 to 15.2 ps: 2.3 to 8.0 ps at tt, 5.6 to
15.2 ps at ss_cold, 3.3 and 5.1 ps at ss_hot and 1.4 to 3.0 ps at ff. Only ss_cold
sample 6 ends over 15 ps (15.9 ps), with its 2 to 1 and 2 to 0 skews 15 ps from the 0 to
3 and 3 to 0 mean. The one code that nulled that mean moved 2 to 1 by 10.1 ps and 0 to 3
by 7.4 ps, so the trim widened the gap.

In the CI run with the wider p14 array and the refitted p14 bank (all 30 samples, README)
the spread reads 2.4 to 16.2 ps, and ss_cold sample 6 ends at 15.00 ps from a spread of
16.2 ps. The one sample over 15 ps is ss_hot sample 3: before trim its worst skew was
7.33 ps with a spread of 7.15 ps, and the search put cell a at code 7 and cell b at 8,
which left 15.25 ps. On the PA pins cell b was 2.05 ps early on the mean of 0 to 3 and 3 to 0,
a quarter of the 8.4 ps code step there, yet the search set cell b one code later than
cell a, which needs cell b to look more than half a step (4.2 ps) early. So the detector
or the search was off by at least 2.2 ps in this sample, while the fitted selector paths
were only 1.0 ps apart. Its decisions have not been traced further.
