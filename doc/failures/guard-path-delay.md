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

Switching bench at tt (both cells, no mismatch): guard margin 1.0 to 163 ps, dead time on
up-steps -20 to +47 ps, cross-conduction below 0.0001 pC. The design bench of one cell
gives margins of 14 ps at ss_cold and -2 ps at ff_cold.

Open:
- Two up-steps overlap at tt by the gate thresholds (1->3 by 20 ps, 0->2 by 7 ps), and
  their guard margins are 1 and 6 ps, so at tt the make lags of p18 and p14 are at their
  lower limit.
- 0->1 at ss_cold has 224 ps of dead time. The lvt half of tg10 turns on only at 71% of
  its gate swing there (1.22 V of 1.71 V with the output as source), and its make path
  through the penultimate NMOS and the series guard is slow.
- The 1->x breaks depend on which flop output switched: with both bits changing (1->2)
  tg10 breaks about 25 ps earlier than with one (1->3), which takes 25 ps of the 60 ps
  window.
