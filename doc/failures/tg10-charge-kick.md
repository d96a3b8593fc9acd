# PA pin droop from the tg10 gate

An up-step can dip the PA pin below its old level before the new switch pulls it up. The
switching bench reports the dip as droop_pct, in % of the step, worst up-step. It comes
almost entirely from 1->2. The tg10 lvt nfet (8000 um at l=0.15, chosen over l=0.35 for
43% less gate area) has its gate fall 1.8 V through its overlap capacitance while the PA
pin floats between the tg10 break and the p14 make, and the 50 ohm load discharges the
pin for the whole dead time on top of that. 1->2 is also the smallest step (0.4 V), so the
same dip is the largest share there.

| Corner | droop_pct | 1->2 dead time |
|---|---|---|
| tt | 80.1% | 33 ps |
| ss_hot | 87.4% | 57 ps |
| ss_cold | 85.6% | 54 ps |
| ff_hot | 74.9% | 14 ps |
| ff_cold | 78.5% | 25 ps |

The first pass read 71% at tt with 1->2 at 16 ps of dead time. The dead time that the
window needs on 1->2 costs the difference, and the remaining figure is set by the tg10
nfet gate's overlap charge into the 5 pF load. Cures not yet tried: a tg10 nfet break that
finishes its swing only after p14 has made (its last pull-down split in two, the second
half released by the p14 make), or a small kick of opposite sign from the p14 make.
No limit applies to this figure.

On the drawn core with the resized trim banks droop_pct reads 84.5% at tt, 88.3% at
ss_hot, 98.2% at ss_cold, 76.7% at ff_hot and 82.9% at ff_cold, still from 1->2, whose
dead time is 21 ps at ff_hot and 83 ps at ss_cold (see the note on dead time over the
corners). The bank resize added 28 ps to 1->2 at tt and took droop from 60% to 79%.
Neither cure above has been tried on the drawn core.
