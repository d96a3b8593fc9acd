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

In the trim bench at ss_cold sample 3 the fitted selector paths of the two cells were once
4.2 ps apart, and the search rounded cell b one code the wrong way (skew after trim
22.8 ps). On the drawn core the same sample gave 2.4 to 2.9 ps, while the detector deck
shows at most 1.2 ps for the transmission gates. Most of it came from the bench's fit,
not from the detector:

- Each test window started 3 ns after its codes changed. A bank unit switched on gets the
  PMOS half of its gate from a small inverter that serves that bit in all five banks (3 ns
  to its midpoint at ss_cold), so on the first falling trim-node edge the unit's
  capacitor was still short of vdrv and the PA fall came up to 50 ps early. That edge was
  in the cell a window of each setting and not in the cell b window, so the two XOR
  points of a setting saw different pulses, and the per-selection constants of the fit
  took up the difference.
- The PA delays were read at two thirds of vdrv, while the skew is taken at the middle of
  the settled swing. At ss_cold the level drops put that middle 48 mV lower, 20 to 28 ps
  later on the slow fall, and the gap moved with code and cell.
- At the lowest test centre (32) the reference fell before the sliced PA pin at tt and
  ff_cold, so one XOR pulse was negative, against the fit's model.

The bench now changes codes 4 ns after a window's last edge and starts the next window
16 ns later, reads the PA delays at the middle of each window's settled swing, and uses
centre 64 for the lowest setting, which with the threshold at 1/45 of vdrv keeps both
pulses positive. The fitted paths are now 0.5 ps apart at ss_cold sample 3 and 0.6 ps at
ff_cold sample 1 (drawn core, `benches/trim.tcl` run alone at a 200 ps step limit).

What is left is in the slicer. Reading its output against each PA pin's settled middle at
ss_cold sample 3, cell b's falling path is 2.4 ps longer than cell a's and its rising path
0.6 ps longer, while the XOR, which sees the slicer's edges and not just their crossings,
reads 0.5 ps. The slicer takes 200 ps on the rise and 260 ps on the fall at ss_cold,
long enough for the slow PA fall to move another 0.4 V, so a slicer several times faster
with its trip at the settled middle would make the paths follow the 50% crossing more
closely. That has not been tried.

In the last runs (drawn core, resized banks) the fitted selector paths were 0 to 1.9 ps
apart at tt and 0.5 to 2.5 ps at ss_cold. At ss_cold sample 1 the 2.5 ps made the
detector see cell b 4.3 ps early where its PA pin is 1.8 ps early, and cell b went one
code late (7.4 to 11.2 ps after trim).
