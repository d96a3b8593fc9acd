# Untrimmed skew from guard-limited makes

The first whole sign-off run met every transistor row at tt but the trimmed skew: six
samples at tt gave 9 to 19 ps against 15 ps, and the ss samples up to 26 ps. The spread is
between transitions into the same level from different levels: at ss_hot sample 4 the
0 to 3 and 1 to 3 edges are 17 to 18 ps apart between the cells while 2 to 3 is -2.5 ps.
Because the guard sets the make edge in this cut (see the note on the guard path), an
output edge follows the old switch's break and the guard path, whose mismatch the
detector does not see, since it senses the p18 trim node. The trim mostly leaves both
codes at 8 because the p18 paths of the two cells already agree.

Open: a guard that releases before the make edge, so that the trimmed trim nodes set
the output edges again, and larger sense and guard devices for matching.
