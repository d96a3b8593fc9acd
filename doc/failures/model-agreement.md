# Model transition agreement

The real-number model (`model/mode_ladder_model.sv`) integrates each cell's PA pin and its
four rail pins through every level change. Each switch device is a current law of its
gate, rail and pin voltages, the gates follow edges fitted to the drivers' outputs and
are pulled by the pin through their coupling, and the gates couple into the pin through
the switch core's own capacitances. The model bench (`benches/model.tcl`) fits all of it
to block runs of the extracted core at the corner and to the gate waveforms of both
cells, then holds the model's 10-90% time of every transition against the cells', both
read by the switching bench's own measurement. Row `model_agreement` allows 15%.

The row is met at ss_hot only. Each attempt below is one `signoff sim
signoff/mode_ladder.toml model --corner CORNER` run a corner; the cells' runs are the same
in every attempt and the model's equations differ.

| Attempt | Model | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| 1 | gate edges averaged over each gate and direction, current law with a hard threshold | | | 21.47% | 23.43% | |
| 2 | each transition's own gate edges with exponential ends, law with a smoothed threshold and a free linear-region exponent | 43.75% | 42.85% | | | |
| 3 | channel coupling placed by the break charge of each switch from a block transient | 31.43% | 14.98% | 16.65% | 21.19% | 15.91% |

Attempt 3 is the model as it stands, with the break charges taken at a 4 ps step; at a
1 ps step the same model read 31.54%, 14.66%, 16.69%, 21.26% and 15.90%. The CPU time
of the bench was 97 to 155 s a corner, with other benches running beside it. Three CI
runs of this same model read the same figures but at ff_cold, which was 15.91% in two and
15.89% in the last; what moves it by 0.02 points has not been traced.

## Why the worst transitions miss

The 10-90% time starts where the pin leaves the old level's band of 10% of the step,
in either direction. Several transitions first move against the step:

- 2->3 dips while the p18 gate falls ahead of its make, by 0.5 to 14% of the step in
  the cells.
- 2->1 rises while the p14 gate and the tg10 nfet gate rise ahead of the tg10 make, by
  13 to 22% of the step.
- 0->3 and 3->1 move 5 to 9% against the step.

Where a cell's excursion sits near 10% of the step, a model excursion a few percent of
the step off moves the start of the 10-90% time from the excursion to the main edge or
back, and the figure jumps by 30 to 45%. In attempt 3 the model dips 10.7% on 2->3 of
cell b at tt against the cell's 8.1%, which is the 31.4% there, and 2->3 of cell a at
ff_hot leaves the band on a rise ahead of the main edge that is a little larger in the
model than in the cell (21.2%).

Away from the excursions the model is within 10% on most transitions, and three sit
at 10 to 17% at every corner: 0->1 is fast by 10 to 16%, and 0->2 and 3->1 slow by 10
to 17%. 0->1 rises slowly at first while the n06 gate falls and the tg10 nfet gate rises
ahead of its conduction, and the model's slope there is a few mV short of the cell's,
which moves where it leaves the 10% band. 0->2 is the p14 make from a pin 0.8 V below
its rail, where the device is saturated; the model's rise after the dip is 10% slow
there although the current law is within 5% of the DC runs at those points.

## What was tried

- A plain conductance for each switch failed at once: n06 saturates at about 80 mA at
  tt, a quarter of what its on-resistance gives at 1.2 V.
- Gate-to-pin coupling at a single value was 30% out on 2->3; the channel's share, with
  the Ward and Dutton partition in saturation, brought it within 10%.
- The gates' pull by the pin (one pole per gate and state, from the core's own tails)
  was first added only away from each edge, then taken off the recorded gates before
  their edges are read and added back in the model; the second is the one kept.
- The current law got a smoothed threshold, a free exponent for its linear region and a
  finer DC grid near the rails; its error fell from 4 to 2% of the local current.
- The channel's coupling was first tied to the current law's threshold. A block
  transient of each switch breaking at its own rail showed the p14 break coupling 2.48
  pC into the pin where the model gave 1.94 pC, which was the 2->1 and 2->3 errors of
  attempt 2 (their excursions are set by the p14 break). The coupling is now placed so
  that a full swing couples the measured break charge.
- Coupling the gates into their rail pins as into the pin, a node capacitance without
  the channel in saturation, and other saturation shares each moved one transition into
  or out of the band and were not kept.
