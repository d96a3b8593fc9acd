# Lock point at the bottom of the centre range

The first sign-off run clipped the centre search at tt in two of six samples, with
centres of 2 to 24 out of 255. The XOR reads about 1.6 times the ideal pulse area, so
the 1/139 threshold locks at 91 ps of rise plus fall delay, and the reference leg is
already 66 ps later than a mid-code cell at centre 0. The lock then needs only 8 quarter
units, and comparator offset pushes some samples below zero. The divider now gives 1/47
of vdrv, which puts the lock near 270 ps of rise plus fall delay, near centre 70 at tt,
with room for the comparator offset at ss and ff.
