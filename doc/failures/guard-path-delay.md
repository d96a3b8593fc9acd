# Off-sense guard too slow for the make lag

In the first cut the guard sensed every other switch gate near mid-rail, and the path
from there (sense, NAND, a driver into a 320 um series device, then the last stage) took
130 to 190 ps at tt. A make lag long enough to clear it gave 250 to 300 ps of dead time,
so the make lag was cut and the guard set the make edges instead (guard margin -269 ps).

The guard now senses each switch at its penultimate stage, at the node that is high when
the switch is commanded off: the front output of a PMOS switch, and the same node through
a sense inverter for an NMOS switch. A NAND of the other switches and one driver release
the series device, which is in the last stage of a PMOS tail and in the penultimate stage
of an NMOS tail, where it is small. Because the sensed node leads the old switch's own
off crossing by its penultimate and last stages (about 200 ps at tt), the make lag only
has to cover the guard path minus that lead, and the make lags came down from 250 ps to
about 60 ps. The breaks were then balanced against each other, since dead time is the new
switch's on time minus the old one's off time and every pair of levels occurs.

Switching bench, both cells, no mismatch:

| Corner | Guard margin | Dead time, up-steps | Dead time, down-steps | Cross-conduction | Droop |
|---|---|---|---|---|---|
| tt | 1.0 ps | -20 to 28 ps | -9 ps and up | below 0.0001 pC | 71% |
| ss_cold | 10.9 ps | -5 to 199 ps | 34 ps and up | below 0.0001 pC | 80% |
| ff_cold | 0.9 ps | -15 to 14 ps | -15 ps and up | below 0.0001 pC | 65% |

The overlaps are between gate thresholds, where each switch carries about 1 mA, so they
move no measurable charge. The droop is set by the tg10 nfet's gate falling through its
overlap capacitance on 1->2 while the PA pin floats, more than by the dead time.

Open:
- Two up-steps overlap at tt by the gate thresholds (1->3 by 20 ps, 0->2 by 7 ps), and
  their guard margins are 1 and 6 ps, so at tt the make lags of p18 and p14 are at their
  lower limit.
- 0->1 at ss_cold has 199 ps of dead time and 2->3 88 ps. The lvt half of tg10 turns on only at 71% of
  its gate swing there (1.22 V of 1.71 V with the output as source), and its make path
  through the penultimate NMOS and the series guard is slow.
- The 1->x breaks depend on which flop output switched: with both bits changing (1->2)
  tg10 breaks about 25 ps earlier than with one (1->3), which takes 25 ps of the 60 ps
  window.
