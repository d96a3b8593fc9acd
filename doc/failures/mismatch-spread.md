# Transition spread with mismatch

spread_ps is the worst distance of one transition's cell b minus cell a delay from the
mean of the 0->3 and 3->0 ones, so the trim, which aligns the 0<->3 edges, leaves it
between the cells. The switching bench with six mismatch samples
(`signoff sim signoff/mode_ladder.toml switching --corner C --samples 6 -j 2`) reads:

| Corner | No mismatch | Samples 1 to 6 |
|---|---|---|
| tt | 0.68 ps | 4.73, 3.42, 3.90, 5.42, 8.76, 6.33 ps |
| ss_hot | 4.55 ps | 7.80, 5.35, 5.20, 7.74, 12.29, 9.84 ps |

The 4 ps aim is met in two samples of twelve. The worst transition changes from sample to
sample (3->1 in tt sample 5, 1->0 in tt sample 4, 2->0 in tt sample 1), so no single path
dominates. The per-path devices that set most of each delay are small: the make-lag
devices of the fronts are 2.5 to 12 um at l=0.15 and set 100 to 200 ps, and the decoder's
pick gates and decode NANDs are 1 and 2 um. Sizing them up, with their loads, is the next
step, and the guard history left at ss_hot (see the note on the level history) adds to
every sample there.
