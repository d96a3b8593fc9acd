# Drawn core loads its gates far above the schematic estimates

## Cause

The first drawn core (341 x 360 um) put 0.2 to 1.6 pF of wiring on the switch gates,
about 0.25 pF on each release net and up to 0.5 pF on the trim nodes, where the schematic
carried 25 to 250 fF. With it in both cells the switching bench at tt gave 4.8 pC of
cross-conduction (limit 1 pC) against 0.17 pC on the schematic. The guard sat below the
arrays, so its nets ran 150 to 300 um through the lane, the array rows were fed from one
end only, and every array tap carried an m1 strip 0.19 um from the gate strips.

## Fix

The second floorplan keeps each level in one section (bank, lane, tail, array), places the
guard over the n10 bank next to the lane, sets the arrays over their own channels with gate
spines at both ends of every row, leaves the array taps on local interconnect, and keeps
the tail and guard gate strips on m1 alone with straps 4 um apart. The core is
302 x 365 um (0.110 mm2). The merged extraction holds 12.5 pF of wiring.

| Net | First core (fF) | Second core (fF) |
|---|---|---|
| g10n | 1428 | 1070 |
| g14 | 891 | 590 |
| g18 | 772 | 528 |
| g10p | 403 | 172 |
| g06 | 202 | 119 |
| tr18, tr14, tr10p, tr10n, tr06 | 242, 269, 147, 505, 115 | 297, 322, 121, 431, 100 |
| rel18, rel14, rel10, rel06 | 230, 244, 222, 124 | 122, 132, 184, 89 |

With this core in both cells, `signoff sim signoff/mode_ladder.toml switching --corner
ff_cold` gave 0.071 pC of cross-conduction (schematic 0 pC), a guard margin of -94 ps
(schematic -1.2 ps), a dead time of -15.8 ps (schematic -15.3 ps), a rise time of 0.090 ns
and a fall time of 0.241 ns (schematic 0.082 and 0.149 ns), and the schematic's level error
of 51.77 mV. `signoff sim signoff/mode_ladder.toml drop --corner ss_hot` gave 59.65 mV on
both, because the extraction holds no resistance.

## Open

Most of the gate wiring left is inside the arrays: the device generator covers every
source and drain column with m1 along the whole finger, which couples about 0.15 fF per
5 um unit to each of the PA and the rail, and the poly heads and gate strips add about
0.2 fF per unit to the substrate. The trim nodes carry the tails' own gate strips and,
with the present bank, the fringe between the MIM top plates and their bit lines (about
100 fF on tr18). The switching bench at tt with the drawn core stops at the operating
point (gmin and source stepping fail) under the start-up that signoff uses, and passes
in a plain ngspice run of the same deck, so that case is still open.
