# Skew after trim over 100 samples at tt

The 100-sample trim run at tt (`make trim100`, recorded in "Trim record: 100 mismatch
samples at tt") ends with one sample over the 15 ps row: sample 52 reads 15.02 ps after
trim from 8.49 ps before. Another 18 samples are over the 8 ps stretch row, against 12
before trim, and the trim made the worst skew larger in 36 samples and smaller in 13. No
search clipped, and every code ended between 6 and 10.

## Cause

The spread of the transitions about the mean of the 0->3 and 3->0 skews, which the
detector cannot see. It is over its 4 ps budget in 79 samples, over 8 ps in 14 and
14.21 ps at worst, in sample 52 itself. That sample's skews before trim (cell b minus
cell a) were -5.4 ps on 0->3 and -7.0 ps on 3->0, so the search moved cell b one code
later (code_b 9, code_a 8). The 0<->3 skews went to 0.4 and 0.1 ps, as intended, while
1->0, 2->0 and 2->1, which were already 8.5, 4.7 and 5.0 ps late in cell b, went to 15.0,
10.8 and 10.8 ps. The three largest skews after trim (samples 52, 83 and 7, 13.1 to
15.0 ps) are all samples where the codes ended one apart.

The falling code step of the drawn core is 13% larger than the rising one (see the note on
the bank steps of the drawn core), so a one-code move also shifts the 0->3 and 3->0 edges
by about 1 ps apart. The spread itself comes from the per-path mismatch described in the
note on the transition spread with mismatch.

## Fix

None in this work: the circuits were frozen for the record. The row stays pending, as it
is for ss_hot sample 3 in the CI run.
