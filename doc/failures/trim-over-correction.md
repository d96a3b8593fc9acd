# Trim over-corrects a large offset

With cell b's clock 30 ps late (tt, sample 1) the first cut moved cell b six codes earlier
and left it 17 ps early on average over the 12 transitions; with cell a late it moved
cell b four codes later and left 5 ps. The detector sensed the p18 trim node, which one
code moved by 6 ps, while the PA edges, set by the guard, moved about 9 ps.

With the guard releasing before the make and the detector on the PA pins, the same test
moves cell b four codes earlier (b late) or four codes later than cell a (a late), and the
worst transition after trim is 13.8 ps and 13.3 ps. What is left is the spread of the
transitions (8 ps) and the difference between the rising and falling steps of a code
(about 8.8 against 6.9 ps at the PA pin), which four codes turn into about 7 ps between
transitions that end on a p18 make and those that end on an n06 make.
