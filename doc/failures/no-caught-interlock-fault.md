# Break-before-make slips and the cross-conduction row

A planted slip in break-before-make should turn a row from met to missed. This design
has two independent parts, the make lag of each driver front and the off-sense guard,
and a single slip leaves one of them working, so no single slip moves the
cross-conduction row. Switching bench, worst transition, first cut:

| Slip, applied as a patch to a copy | Corner | Charge |
|---|---|---|
| p18 guard forgets the tg10 nfet gate | tt | 0.17 pC |
| p18 guard input tied to vdrv | tt, ff_cold, ss_cold, ss_hot | 0.67, 0.78, 0.49, 0.57 pC |
| n06 guard input tied to vss | tt, ff_cold | 0.17, 0.21 pC |
| guard senses the n06 last-stage input instead of its gate | tt | 0.17 pC |
| tg10 nfet break device 50 um instead of 500 um | tt | 0.44 pC |
| weak device on the break side of the PMOS fronts | tt | 0.16 pC |

Those figures counted each switch's own gate charge as conduction. With the charge now
counted only while both switches conduct by their gates, the same slips read less, and
with the new guard a missing guard input leaves the make lag, which alone keeps the gates
apart.

The planted fault is therefore a guard slip that fails the other way: the p18 guard
takes the n06 front output without its sense inverter (`tests/faults/guard_sense_polarity.patch`).
It reads n06 as on whenever n06 is off, so p18 never makes, and the guard's hold device
keeps its gate high. The drop bench holds level 3 and reads 2230 mV at ss_hot against the
70 mV switch drop row (59.65 mV without the patch), so the fault is caught by a 30 s
bench.
