# No single break-before-make slip trips the cross-conduction row

A planted slip in break-before-make should turn the cross-conduction row (1 pC) from met
to missed. Break-before-make has two independent parts in this design, the make lag of
each driver front and the off-sense guard in each last stage, and every single slip
tried so far leaves one of them working. Switching bench, worst transition:

| Slip, applied as a patch to a copy | Corner | Charge |
|---|---|---|
| p18 guard forgets the tg10 nfet gate | tt | 0.17 pC |
| p18 guard input tied to vdrv | tt, ff_cold, ss_cold, ss_hot | 0.67, 0.78, 0.49, 0.57 pC |
| n06 guard input tied to vss | tt, ff_cold | 0.17, 0.21 pC |
| guard senses the n06 last-stage input instead of its gate | tt | 0.17 pC |
| tg10 nfet break device 50 um instead of 500 um | tt | 0.44 pC |
| weak device on the break side of the PMOS fronts | tt | 0.16 pC |

Decoder slips that assert two enables at once either leave one switch held off by the
guard, which stops the bench's dead-time measurement, or are absorbed by the guard. The
fault stays on the pending list until a slip is found that this row catches on its own.
