# Slicer delay spread between the cells

The first slicers sat one on each PA pin and returned their pull-down to the cell's own
0.6 V rail, so they tripped at the middle of the swing at every corner. Between v06 and
vdrv each device has only about 0.6 V of gate drive at that trip, close to threshold at
ss_cold. There the slicer took about 200 ps on the 3 mV/ps falling PA edge, and its trip
mismatch together with the slow stages behind it put the two cells' detector paths 5 to
12 ps apart over six mismatch seeds (detector deck at ss_cold). A second gain stage,
low-threshold devices and a current-source load each still left several ps.

The cells now share one slicer behind two transmission gates. The slicer is ratioed
against a PMOS load that is fully on in test mode, so both its edges are fast, and its
trip follows the middle of the PA swing over the corners (1.24 V at tt, 1.13 V at
ss_cold, 1.35 V at ff_hot). The two paths differ only in their transmission gates: 0.2
to 1.2 ps apart over the same six seeds at ss_cold and about 0.3 ps at tt.

Open: in the trim bench at ss_cold sample 3 the fitted selector paths of the two cells
were 4.2 ps apart, and the search rounded cell b one code the wrong way (skew after trim
22.8 ps). The detector deck, with identical PA edges on both pins, shows at most 1.2 ps
for the transmission gates, so the rest comes from the cells' own PA edges as the slicer
sees them, for example a slower fall on one cell, which moves the slicer's delay but not
the 50% crossing. It has not been traced further.
