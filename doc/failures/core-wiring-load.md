# Drawn core loads its gates far above the schematic estimates

## Cause

The first drawn core (341 x 360 um) put 0.2 to 1.6 pF of wiring on the switch gates,
about 0.25 pF on each release net and up to 0.5 pF on the trim nodes, where the schematic
carried 25 to 250 fF. With it in both cells the switching bench at tt gave 4.8 pC of
cross-conduction (limit 1 pC) against 0.17 pC on the schematic. The guard sat below the
arrays, so its nets ran 150 to 300 um through the lane, the array rows were fed from one
end only, and every array tap carried an m1 strip 0.19 um from the gate strips.

The second floorplan kept each level in one section (bank, lane, tail, array), placed the
guard over the n10 bank next to the lane, set the arrays over their own channels with gate
spines at both ends of every row, and left the array taps on local interconnect. That
brought the gates down by a third, but the trim nodes still carried the bank's MIM top
plates and the fringe to their bit lines (about 100 fF on tr10n alone), and rel10 ran
next to rel06 down the lane (21 fF between them).

## Fix

The third floorplan draws the transmission-gate bank. Every MIM unit of a bank stands on
one metal3 sheet per row, which is the vss bottom plate, so the units sit at the 1.2 um
plate space instead of 3.2 um. Each top plate drops on metal4 to its bit line in the gap
under its row, and the bit lines reach the gates at the right of the grid. The trim node
now touches only the odd (node side) columns of the gates and the tail. The grid keeps
its common-centroid order with dummy columns at both ends, and the dummies' top plates
are tied to the sheet.

| Row | Units, left to right |
|---|---|
| top | d 3 2 3 2 3 d |
| middle | d 1 3 0 3 1 d |
| bottom | d 3 2 3 2 3 d |

The bank gates have first metal only on the part of each column that meets its bar
(drains on the lower 45%, sources on the upper 45%), so the node and the unit face each
other on local interconnect only. The four code inverters sit in the guard bands. In the
lane the trim code lines and the rails stand between the fronts and the releases, since
those switch together, and rel06 runs between vdrv and vss. Tail, bank and release driver
sizes are read from the schematics when the script runs.

The core is 343.8 x 394.2 um (0.136 mm2), larger than the second core (302 x 365 um)
because the retimed tails are up to twice as wide and carry their clamps, the bank gates
add four blocks to each bank, and the channels carry eight code nets instead of four. The
merged extraction holds 14.6 pF of wiring. Since then the interlock retune widened the lanes and channels, and the p14 array
grew to 840 units in seven rows; the core is now 361.0 x 499.3 um (0.180 mm2, from the
GDS bounding box after `make layout`), and the table below was not extracted again.

| Net | First core (fF) | Second core (fF) | Third core (fF) |
|---|---|---|---|
| g10n | 1428 | 1070 | 1218 |
| g14 | 891 | 590 | 813 |
| g18 | 772 | 528 | 575 |
| g10p | 403 | 172 | 184 |
| g06 | 202 | 119 | 125 |
| tr18 | 242 | 297 | 290 |
| tr14 | 269 | 322 | 380 |
| tr10p | 147 | 121 | 110 |
| tr10n | 505 | 431 | 460 |
| tr06 | 115 | 100 | 110 |
| rel18 | 230 | 122 | 168 |
| rel14 | 244 | 132 | 169 |
| rel10 | 222 | 184 | 197 |
| rel06 | 124 | 89 | 89 |

The third core's gates and trim nodes follow the retimed tails, whose last stages grew
(p14 from 660 to 1400 um, n10 from 870 to 1410 um of gate), so its figures are not
directly comparable with the second core's. With the tails of the second core the same
floorplan gave 241, 254, 107, 360 and 104 fF on tr18, tr14, tr10p, tr10n and tr06. What
is left on a trim node is mostly the tail's own: its PMOS gate strips and drain columns
over the well (20 to 170 fF to vdrv), the Miller part between the last stage's gate strips
and its output bars (8 to 60 fF), and the bank gates' columns with the tail's inner node
(20 to 140 fF). rel10 and rel06 now share 1.5 fF, and no pair of release nets shares more
than 6 fF.

## Runs

Each run is `signoff sim signoff/mode_ladder.toml BENCH --corner C` with the drawn core in
both cells, and the same with `--schematic`.

| Figure | tt drawn | tt schematic | ss_cold drawn | ss_cold schematic | ff_cold drawn | ff_cold schematic |
|---|---|---|---|---|---|---|
| level_error_mv | 60.64 | 60.64 | 89.45 | 89.45 | 51.77 | 51.77 |
| rise_ns | 0.104 | 0.148 | 0.126 | 0.172 | 0.082 | 0.113 |
| fall_ns | 0.356 | 0.206 | 0.479 | 0.278 | 0.249 | 0.136 |
| cross_charge_pc | 0.206 | 0 | 0 | 0 | 0.248 | 0 |
| guard_margin_ps | -70.0 | 44.8 | -107.8 | 46.8 | -49.6 | 43.2 |
| dead_time_ps (up) | -165.0 | 16.3 | -33.6 | 50.4 | -11.6 | 15.3 |
| dead_time_down_ps | 17.7 | -14.5 | 38.4 | 17.1 | 5.7 | -17.3 |
| droop_pct | 119.9 | 81.4 | 133.4 | 83.8 | 115.6 | 78.3 |
| spread_ps | 1.61 | 0.48 | 6.29 | 3.76 | 0.53 | 1.06 |
| analysis time (s) | 162.8 | 147.6 | 124.0 | 104.6 | 204.7 | 168.6 |

`signoff sim signoff/mode_ladder.toml drop --corner ss_hot` gives 59.65 mV on both, because
the extraction holds no resistance. Every locked row holds with the drawn core, but the
guard margin falls by 90 to 155 ps and the worst up-step overlaps by 12 ps at ff_cold and
34 ps at ss_cold, so the retimed tails need their margin back against this wiring.

At tt the worst up-step is cell b's 1 to 3 at 110 ns (-165 ps), where cell a's 1 to 3 at
120 ns gives -15 ps. The two differ in what came before them (0 to 1 in cell b, 3 to 1 in
cell a), yet cell b's passes only 0.01 pC, and that reading has not been checked against
the waveforms. The cross-conduction at tt (0.21 pC) comes from the 2 to 3 step of both
cells, whose dead time is -15 ps.

## Operating point

The second core stopped at the operating point at tt under the start-up that signoff
uses. No net of either merged extraction is left without a source or drain, and no MIM
floats (dummies have both plates on vss). The failure is not the drawn core's. Run with
the present level decoder and without the bench's starting guesses, the second core's
netlist at tt gets through source stepping. At ff_cold the schematic itself fails gmin
and source stepping, with the starting guesses and the node shunt in place, and only the
transient operating point starts it, as it does the drawn core. So the operating point of
the whole switching cell is still marginal at the cold corners. Every run above finished,
at ff_cold through the transient operating point.

## Array device style

Drawing the array devices with first metal only where each column meets its bar took
3 to 4% off the gates (g10n 1072 to 1033 fF, g14 602 to 584 fF, g18 544 to 529 fF) and
1.4 pF off the core's total, mostly from the PA and rail nets. It is not used, because
the rest of each column then carries the switch current on local interconnect, which the
capacitance-only extraction can't show in the drop row.

## Retiming

The guard NANDs, sense and release drivers and the front and tail stages were then sized
for this wiring, and with the resized trim banks every corner and crossing keeps at
least 15 ps of guard margin and at most 0.30 pC of cross-conduction. The figures are in
the note on dead time over the corners.
