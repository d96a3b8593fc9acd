# Model transition agreement

The real-number model (`model/mode_ladder_model.sv`) integrates each cell's PA pin and its
four rail pins through every level change. Each switch device is a current law of its
gate, rail and pin voltages, the gates follow edges fitted to the drivers' outputs, and
the gates couple into the pin through the capacitances of the switch core. The model
bench (`benches/model.tcl`) fits all of it to block runs of the extracted core at the
corner and to the gate waveforms of both cells, then compares the model's 10-90% time
of every transition with the cells', using the switching bench's own measurement on
both. Row `model_agreement` holds the worst relative difference to 15%.

The row is not met. The table gives each recorded attempt, one `signoff sim
signoff/mode_ladder.toml model --corner CORNER` run a corner; the attempts differ in the
model's equations, and the cells' runs are the same.

| Attempt | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 1 | 43.75% | 42.85% | | | |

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
back, and the figure jumps by 30 to 45%. At tt the model dips 13.9% on 2->3 of cell b
against the cell's 8.1%; at ss_hot it rises 6.6% and 8.1% on 2->1 against the cells'
15.2% and 13.9%. Both errors are the same sign as a p14 break that couples too little
charge into the pin: raising the p14 on coupling by 40% puts 2->1 within 3% at every
corner, but makes the p14 make (0->2, 1->2) 13 to 18% slow, so the coupling of a
switch that breaks from a pin near its rail is larger than that of one that makes from
a pin far from it, which the model's fixed drain and source shares do not hold.

Away from the excursions the model is within 10% on most transitions. 1->0 is 10 to 20%
slow at every corner. There the pin falls through the load and the tg10 nfet's gate
kick before n06 makes, against the tg10 nfet, which still conducts in moderate
inversion from its 1.0 V rail; the current law gives that device up to twice its DC
current at 25 to 50 mV from the rail, and the pin is held up too long.

## What was tried

- A plain conductance for each switch failed at once: n06 saturates at about 80 mA at
  tt, a quarter of what its on-resistance gives at 1.2 V.
- Gate-to-pin coupling at a single value was 30% out on 2->3; the channel's share, the
  Ward and Dutton partition in saturation and the on coupling scaled to the block run's
  bias point brought 2->1 and 3->1 within 10% except where the excursion decides.
- The gates' pull by the pin (one pole per gate and state from the core's own tails) was
  first added only away from each edge, then taken off the recorded gates before their
  edges are read and added back in the model; the second is the one kept.
- Edge shapes averaged over a gate and direction were replaced by each transition's
  own 3%, 10%, 50%, 90% and 97% times, and the current law got a smoothed threshold and
  a free exponent for its linear region; the law's error fell from 4 to 2% of the local
  current, and ss_cold and ff_hot came to 14.5% and 19.5% in the bench's own runs.
