# Lock point at the bottom of the centre range

The first sign-off run clipped the centre search at tt in two of six samples, with
centres of 2 to 24 out of 255. The XOR read about 1.6 times the ideal pulse area, so the
1/139 threshold locked at 91 ps of rise plus fall delay, and the reference leg was
already 66 ps later than a mid-code cell at centre 0. The lock then needed only 8 quarter
units, and comparator offset pushed some samples below zero.

Since then the detector reads the PA pins and the XOR reads within 1% of the ideal pulse
area. At centre 0 the reference is 170 ps (rising PA edge) and 90 ps (falling edge) later
than a mid-code cell as the XOR sees it at tt, with the guard releasing before the make.
A centre unit moves the reference about 1.3 ps at ff and 3 ps at ss_cold, while the lock
stays at a fixed delay, so the lock centre is highest at ff and lowest at ss. The divider
gives 1/29 of vdrv, a lock at about 690 ps of rise plus fall delay. Over the samples run
the centre landed at 105 to 114 at tt, 32 to 64 at ss_cold and 203 to 205 at ff_cold,
which leaves room for 3 sigma of comparator offset (about 11 units at ss and 24 at ff) at
either end, though not much more.

With the reference leg on the final p18 and n06 tails and the drawn core's wiring, the
same 1/29 divider put the centre at 173 to 177 at tt, 119 to 125 at ss_cold and past 255
at ff_cold, where a centre unit moves each edge only about 1.2 ps. The divider is now
1/45 of vdrv (22 bottom units), a lock at about 444 ps of rise plus fall delay. Sample 3
at ss_cold then locks at centre 84 and sample 1 at ff_cold at 181 (drawn core, bench run
alone); the runs in the README give the rest.

With the resized banks and the retimed interlock the centre landed at 81 to 91 at tt,
55 to 65 at ss_cold, 43 and 49 at ss_hot, 131 and 133 at ff_hot and 148 and 164 at
ff_cold (drawn core, the runs in the README).
