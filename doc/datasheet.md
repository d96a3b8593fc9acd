# mode-ladder datasheet

mode-ladder is a SKY130 hard macro that switches the supply pin of a 2.4 GHz power
amplifier between 0.6, 1.0, 1.4 and 1.8 V at 100 MS/s. It serves an asymmetric multilevel
outphasing transmitter, so it holds two identical switching cells, one for each outphasing
branch, and a production trim that aligns the two cells in time.

Each clock edge loads a 2-bit level word into each cell. The cell's decoder turns the word
into one-hot enables for four power switches: p18 and p14 (pfet_01v8), tg10 (pfet_01v8 with
nfet_01v8_lvt) and n06 (nfet_01v8). Each switch has a tapered inverter driver. Make and break
leave the decoder together, and the make path is slower by design. An off-sense guard in the
last driver stage holds a make until every other switch is sensed off, and only acts when
timing goes wrong (power-up, a slow break). A 4-bit
capacitor bank on the penultimate node of every driver moves all edges of a cell by one
step a code, about 6 ps at tt.

To trim, both cells toggle between levels 0 and 3. An XOR phase detector compares either
cell's PA pin, sliced near the middle of its swing, with a slowed reference leg, and a
StrongARM comparator judges the filtered result. A successive-approximation search in logic
sets each cell's code against the same reference, so the comparator's offset cancels.

## Block diagram

```
 clk en level_a[1:0] ──────┐                                      v18 v14 v10 v06 (a)
                           v                                        │   │   │   │
              ┌───────────────────┐ one-hot ┌──────────────┐  ┌─────┴───┴───┴───┴─────┐
 cell a       │ level_decoder     ├────────►│ driver_front ├─►│ switch_core           ├──► pa_a
 (cell b the  │ register, test    │ enables │ first stages │  │ tails, guard, banks,  │    50 ohm ∥ 5 pF
  same)       │ toggle mux, en    │         └──────────────┘  │ switch arrays         │
              └───────────────────┘                           └──────────┬────────────┘
                        ▲ toggle           bank_a[3:0] ─────────────────►│ all five banks
                        │
 phase_detector: toggle flop, reference leg (decoder, front, p18 and n06 tails, centre bank);
                 pa_a or pa_b through a select gate ─► slicer ─► XOR ─► res_high_po RC
                 ─► PMOS StrongARM ◄─ divider
                                        │ cmp
 trim controller (sky130_fd_sc_hd): test, start, clk ─► search ─► sel, strobe, centre[7:0],
                 bank_a[3:0], bank_b[3:0]; code_a[3:0], code_b[3:0], done, clipped
```

Outside test mode the banks take the trim pins. `switch_core` (switch arrays, driver tails,
guard and banks of one cell) is drawn and extracted. The decoder, the driver fronts and the
detector are still schematics. The trim controller (`rtl/trim_controller.sv` around the
search, `rtl/trim_search.sv`) is synthesised on sky130_fd_sc_hd and placed and routed by
ORFS on its own die; its clock is gated by the kit's clock-gate cell (dlclkp_1) on `test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdrv | supply | 1.8 V driver rail for the decoders, drivers, detector, comparator and every n-well. It must never be below v18 |
| v18, v14, v10, v06 (one set for each cell) | supply | Level rails, 1.8, 1.4, 1.0 and 0.6 V, scaled with vdrv |
| vss | ground | Substrate and sources |
| vdd | supply | 1.8 V logic supply of the trim controller |
| clk | in | 100 MHz sample clock. Every rising edge loads both level words, whatever `en` is |
| en | in | Asynchronous enable. Low forces every make enable off, so every switch turns off |
| level_a[1:0], level_b[1:0] | in | Level words: 0 = 0.6 V, 1 = 1.0 V, 2 = 1.4 V, 3 = 1.8 V |
| trim_a[3:0], trim_b[3:0] | in | Static trim codes, offset binary (code 8 is the middle of the bank) |
| test | in | Test mode. While test is low the trim controller is held in reset, its clock is gated off, and the detector is off |
| start | in | In test mode a rising edge starts a search; an edge while a search runs is ignored |
| code_a[3:0], code_b[3:0] | out | Codes found by the search; 8 while `test` is low |
| done | out | End of the search; 0 while `test` is low |
| clipped | out | A code or the reference centre ended at either end of its range; 0 while `test` is low |
| pa_a, pa_b | out | PA supply pins, each loaded by its PA (50 ohm in parallel with 5 pF in every testbench) |

Each cell has its own level rail pins, so each branch carries its own switching current.
The transistor top that ngspice simulates (`cells/mode_ladder.spice`) brings the search's
own signals out as pins (`sel`, `strobe`, `c7` to `c0`, `cmp`) and has no vdd, start,
code, done or clipped pins: the trim bench runs the search core on the model beside it,
and the logic bench runs the whole controller on the model. No run joins the controller's
netlist with the transistor cells.

## Electrical characteristics

Unless a row names another run, every figure is from the CI run of the current release
(`bash .ci/run`, which runs `signoff run` on every configuration in `signoff/`) as the
README records it. "Extracted" means both cells were simulated with `switch_core` from
its extraction and the decoder, driver fronts and detector from their schematics. A row
is judged at every corner unless its limit names one. The corners are tt (1.80 V, 27 C),
ss_hot (1.71 V, 70 C), ss_cold (1.71 V, -20 C), ff_hot (1.89 V, 70 C) and ff_cold (1.89 V,
-20 C), with the level rails scaled alike and the passives high at ss and low at ff. The
figure is the worst over the corners judged, and the corner column says where it was.

| Parameter | Limit | Figure | Corner of the figure | Source | Run |
|---|---|---|---|---|---|
| Settled level error, pseudo-random levels at 100 MS/s, both cells | 100 mV, tt | 55.5 mV | tt | extracted | CI, switching bench |
| Settled level error, every corner | 100 mV | 76.4 mV | ss_cold | extracted | CI, switching bench |
| 10-90% transition, 0.6 to 1.8 V | 2.0 ns | 0.127 ns | ss_hot | extracted | CI, switching bench |
| 10-90% transition, 1.8 to 0.6 V | 2.0 ns | 0.366 ns | ss_cold | extracted | CI, switching bench |
| Switch drop at 36 mA on the 1.8 V level, device resistance only | 70 mV, ss_hot | 59.7 mV | ss_hot | extracted | CI, drop bench; 59.65 mV again in `signoff sim signoff/mode_ladder.toml drop --corner ss_hot` |
| Cross-conduction charge per transition, higher level into lower | 1 pC | 0.443 pC | ff_hot (0 at tt) | extracted | CI, switching bench |
| Branch skew after trim, six mismatch samples a corner | 15 ps | 15.25 ps (ss_hot sample 3), every other sample 15.00 ps or less | ss_hot | extracted, codes from the search on the model | CI, trim bench; not met, pending |
| Branch skew after trim, 100 samples | 15 ps | 15.02 ps (sample 52), the other 99 at 14.14 ps or less | tt | extracted, codes from the search on the model | `make trim100`; not met |
| Branch skew after trim, stretch | 8 ps | 10 of 30 samples over | every corner | extracted | CI, trim bench; not met (stretch) |
| Branch skew before trim, both codes at 8 | reported | 2.45 to 11.56 ps | worst at ss_cold | extracted | CI, trim bench |
| Wake-up from `en` to within 2% of the settled level | 10 ns | 1.18 ns (levels 0, 1 and 3; the wake bench does not run the 1.4 V level) | ss_cold | extracted | CI, wake bench |
| Power-down current from all supplies, clock stopped | 30 uA, ff_hot | 3.65 uA | ff_hot | extracted | CI, standby bench |
| Power-down current with the clock running | reported | 64.3 uA | ff_hot | extracted | CI, standby bench |
| Driver-rail power of both cells, pseudo-random levels, detector off | 12 mW, tt | 6.18 mW | tt | extracted | CI, power bench |
| Model 10-90% transition against the extracted cells, worst of 24 transitions | 15% | 31.43% (14.98% at ss_hot, 16.65% at ss_cold, 21.19% at ff_hot, 15.89% at ff_cold) | tt | model against extracted | CI, model bench; not met, pending |
| Trim controller bench failures | 0 | 0 | | RTL with the kit's functional cell models, on the model | CI, logic bench |
| Trim controller outputs unknown after reset | 0 | 0 | | RTL, as above | CI, logic bench |
| Trim controller setup slack, 5% derate | 0 ns or more | 0.945 ns | slow (ss, 100 C, 1.60 V) | routed controller | CI, flow bench |
| Trim controller hold slack, 5% derate | 0 ns or more | 0.083 ns | fast (ff, -40 C, 1.95 V) | routed controller | CI, flow bench |
| Trim controller detailed-route violations | 0 | 0 | | routed controller | CI, flow bench |
| Area of the drawn core | reported | 361.0 x 499.3 um (0.180 mm2) | | layout | `make layout` |
| Area of the trim controller | reported | die of 13 789 um2 (about 117 um square), 598 cells of 5472.7 um2 | | routed controller | CI, flow bench |

The skew is taken per transition as the difference between the two cells' 50% crossings at
the PA pins, and the figure is the worst of all 12 transitions. The trim bench finds the
codes with the search running on a real-number model fitted to the same transistor run,
then measures the skew on transistors at those codes. No row on stability or start-up
applies, because the macro has no feedback amplifier and no self-biased block.

### Per-transition figures

Switching bench, cell a, at tt and ss_cold (CI run, extracted). Dead time runs from the old
switch's gate crossing its off threshold to the new one's gate crossing its on threshold,
and a negative value is overlap. Guard margin is the make edge minus the release of its
guard. Droop is the dip below the old level on an up-step, as a share of the step.

| Transition | Dead time, tt | Guard margin, tt | Droop, tt | Charge, tt | Dead time, ss_cold | Guard margin, ss_cold |
|---|---|---|---|---|---|---|
| 0 to 1 | 33.8 ps | 30.9 ps | 1.5% | 0 pC | 73.2 ps | 15.8 ps |
| 1 to 2 | 45.1 ps | 29.0 ps | 85.7% | 0 pC | 87.6 ps | 39.7 ps |
| 2 to 3 | 10.1 ps | 74.3 ps | 5.3% | 0 pC | 64.5 ps | 108.2 ps |
| 3 to 0 | 60.2 ps | 116.4 ps | - | 0 pC | 98.9 ps | 124.1 ps |
| 0 to 2 | 44.5 ps | 40.1 ps | 15.9% | 0 pC | 59.7 ps | 51.1 ps |
| 2 to 0 | 123.0 ps | 104.4 ps | - | 0 pC | 197.5 ps | 116.4 ps |
| 0 to 3 | 35.5 ps | 82.7 ps | 8.5% | 0 pC | 54.0 ps | 111.5 ps |
| 3 to 1 | -40.7 ps | 72.2 ps | - | 0 pC | -39.3 ps | 80.8 ps |
| 1 to 3 | 32.7 ps | 58.7 ps | 34.1% | 0 pC | 80.5 ps | 87.5 ps |
| 3 to 2 | -0.1 ps | 84.1 ps | - | 0 pC | 23.9 ps | 102.3 ps |
| 2 to 1 | 0.7 ps | 33.6 ps | - | 0 pC | 39.4 ps | 30.4 ps |
| 1 to 0 | 158.6 ps | 100.1 ps | - | 0 pC | 224.2 ps | 112.1 ps |

The droop on 1 to 2 is large at every corner (79 to 97%), because the tg10 nfet's gate
kicks the PA pin down during the dead time. The guard releases every make at least
15.8 ps ahead of it (ss_cold, 0 to 1).

## Timing

The PA edges follow the rising clock edge by the decoder, driver and switch delay. At tt
with both codes at 8, cell a's PA pin crosses the middle of its 0.6 to 1.8 V swing 861 ps
after the clock edge at the cell on 0 to 3 and 951 ps after it on 3 to 0 (bank sweep
below). The testbenches change the level words 5 ns before a rising edge. The decoder's
setup and hold times have not been characterised.

The clock must load the wanted level word before `en` rises. `en` acts without a clock
edge, and after power-down the level registers still hold the old word, so raising `en`
first drives the old level until the next clock edge. The register loads on every rising
edge whatever `en` is, so one clock edge with the new word on the pins before `en` rises is
enough. From `en` rising, the PA pin is within 2% of levels 0, 1 and 3 in 1.18 ns at
ss_cold and within 10 ns at every corner. The wake bench does not run the 1.4 V level.

For power-down, `en` and `test` are held low, the clock is stopped low and the level words
are held static. Every switch is then off and each PA pin is held by its load alone. The
power-down current row is measured in this state. With the clock running, the level
registers and the detector's toggle flop keep switching, and the current is about 64 uA
at ff_hot.

## Production trim

The trim runs on the tester with the macro powered, `en` high and the 100 MHz clock running.
Each PA pin toggles between 0.6 and 1.8 V into its load during the search.

1. Raise `test`. The clock gate passes the clock to the trim controller, which leaves
   reset on the second clock edge. Both cells toggle between levels 0 and 3 at 50% duty,
   whatever the level words are, and the detector, divider and comparator turn on.
2. Raise `start` and hold it for at least two rising clock edges. It passes two
   synchroniser flops, and its rising edge begins the search. The synchroniser is cleared
   in reset, so a `start` already high when `test` rises also begins one (from the RTL;
   no bench case raises them in that order). A rising edge while a search runs is ignored, and one after `done`
   begins a new search.
3. `done` rises 15 907 clock edges after the first edge that sees `start` high: two
   synchroniser edges, then the 15 905 of the search. Every decision waits 512 clocks for
   the detector filter and then strobes the comparator on every second clock. The coarse
   pass sets the reference centre with cell a at code 8 (6 decisions of 518 clocks), then
   cell a is searched (4 of 518 clocks), the reference is centred again on cell a to a
   sixteenth of an LSB (10 of 766 clocks) and cell b is searched (4 of 766 clocks). The
   fine phases keep the majority of 127 strobes.
4. Read `code_a`, `code_b` and `clipped` while `test` is still high; they hold until the
   next search or until `test` falls.
5. A part with `clipped` high fails trim: a code ended at 0 or 15, or the centre at either
   end, so the lock point was outside the range that the banks can correct. A part with
   `clipped` low passes, and its two codes are stored.
6. Drive the stored codes on `trim_a` and `trim_b` and lower `test`. The controller returns
   to reset, the codes go back to 8, `done` and `clipped` to 0, and the detector turns off.
   Lowering `test` in the middle of a search abandons it in the same way.

At 100 MHz the search takes 159.07 us, which is the test time of the trim per part apart
from the tester's own settling and readout. The count is the logic bench's, which checks
it in every case that runs to `done`.

## Trim controller

The logic bench (`benches/logic.tcl`, `benches/logic_tb.sv`) runs the controller in Icarus,
with the kit's functional model of its clock gate, on the model's detector and comparator,
and checks every case itself. Its cases: cell a late and cell b late, comparator offsets of
+5 and -5 mV, a search that clips, `test` dropped for about 300 clocks in the cell a phase
and raised again, `start` pulsed again in the coarse, cell a, re-centre and cell b phases (the
last held until after `done`), and a reset in the middle of a search: `test` low for 3 ns
while the clock is high, so that no gated edge falls in it.
Each search case checks `done`, `clipped`, the clock count and both codes against the lock
point of the model. After every reset the bench reads every output and counts those that
are unknown. In the CI run it printed 0 failures and 0 unknown outputs.

The flow (`flow/flow.tcl`, through ORFS on sky130hd) synthesises, places and routes the
controller on a die of 13 789 um2 (about 117 um square) and times the routed design at
the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate, against
a 10 ns clock. In the CI run the setup slack was 0.945 ns at the slow corner, the hold
slack 0.083 ns at the fast corner, and detailed routing left 0 violations. The
controller has 598 logic cells of 5472.7 um2, fill and taps left out.

## Model

`model/mode_ladder_model.sv` is one real-number model of both cells and the detector. On
a clock edge that changes a cell's level, each switch's gate follows its own edge for that
transition, each of the five switch devices is a current law of its gate, rail and PA
voltages, and the PA pin and the rail pins are integrated from those currents with the
load, the arrays' capacitance and the gates' coupling into the pin. Each transition also
carries its delay from the clock against trim code. The detector part averages the XOR
of a cell's edges with the reference leg, filters it and compares it with the divider
through the comparator's offset and noise.

The model bench (`benches/model.tcl`) fits the model at each corner to block runs of the
extracted core and to a transistor run of both cells through all 12 transitions, then
runs the model through the same sequence and compares the 10-90% times. The trim bench's
search runs on the same model, fitted in each sample to that sample's own transistor run. The agreement in the CI run, worst of the 24
transitions of both cells:

| Corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Model against extracted cells | 31.43% | 14.98% | 16.65% | 21.19% | 15.89% |

The row's limit is 15% at every corner, and it is met at ss_hot only. Most transitions
agree within 10%. The worst are those whose PA pin first moves against the step by close
to 10% of it, such as the dip of 2 to 3 where the p18 gate kicks the pin: the 10-90% time
starts where the pin leaves the old level's band, so a model excursion a few percent of
the step off moves that start from the excursion to the main edge and changes the time
by a third. The three attempts and their figures are in "Model agreement"
(`doc/failures/model-agreement.md`).

A second configuration (`signoff/model_core.toml`) fits the model's current laws to the
extracted core at tt and judges the fitted p18 on-resistance against the plan's 1.6 ohm
budget; it read 1.412 ohm in the CI run.

## Trim over 100 mismatch samples

`make trim100` runs the trim bench at tt over 100 mismatch samples and writes the record
"Trim record: 100 mismatch samples at tt", which lists every sample, every failed or
missing sample and the statistics of each column.

The record of the run made on the current circuits (commit 7a5230f) has all 100 samples
with every figure, and no search clipped. That run searched on the detector model that
came before the one model of cells and detector, and it has not been run again since; on
the 30 samples of the CI run both gave the same codes, centres and skews:

| | Skew before trim | Skew after trim | Spread before trim |
|---|---|---|---|
| Worst | 9.34 ps | 15.02 ps | 14.21 ps |
| Mean | 5.81 ps | 6.31 ps | 5.66 ps |
| Standard deviation | 1.71 ps | 2.34 ps | 2.15 ps |
| Over 15 ps | 0 | 1 (sample 52) | |
| Over 8 ps | 12 | 19 | 14 |

Every code ended between 6 and 10 (code_a 7 to 9, code_b 6 to 10) and every centre between
71 and 111 of 255. The trim made the worst skew larger in 36 samples and smaller in 13,
because the detector aligns only the 0 to 3 and 3 to 0 edges, and the other transitions
spread about them by up to 14.21 ps against a 4 ps budget. The samples took 100 to 318 CPU
s each, 200 s on average, with three runs at a time.

## Crossed corners

Beyond the five corners, each block's shortest bench ran once at every crossing that the
specification's ranges allow, with the level rails scaled alike, on the extracted core as
the README records it. The trim bench ran two mismatch samples at each crossing.

| Crossing | Level error | Cross-conduction | Guard margin | Drop at 36 mA | Wake-up, levels 0, 1 and 3 | Power-down | Skew after trim, 2 samples |
|---|---|---|---|---|---|---|---|
| ss, 1.89 V, -20 C, rc high | 58.2 mV | 0 pC | 32.9 ps | 49.6 mV | 0.88 ns | 0.02 uA | 7.1, 10.7 ps |
| ff, 1.71 V, 70 C, rc low | 52.6 mV | 0 pC | 16.7 ps | 50.1 mV | 0.86 ns | 2.75 uA | 6.2, 6.9 ps |
| sf, 1.71 V, -20 C | 84.8 mV | 0 pC | 18.9 ps | 58.8 mV | 1.04 ns | 0.02 uA | 11.3, 8.9 ps |
| fs, 1.71 V, -20 C | 53.0 mV | 0 pC | 15.8 ps | 48.6 mV | 0.98 ns | 0.02 uA | 7.6, 10.5 ps |
| sf, 1.89 V, 70 C | 60.1 mV | 0.066 pC | 41.3 ps | 51.9 mV | 0.78 ns | 1.40 uA | 7.7, 7.8 ps |
| fs, 1.89 V, 70 C | 53.4 mV | 0.977 pC | 12.7 ps | 45.1 mV | 0.80 ns | 1.14 uA | 6.2, 6.3 ps |
| ff, 1.89 V, -20 C, rc high | 50.0 mV | 0 pC | 42.2 ps | 41.7 mV | 0.62 ns | 0.05 uA | 5.5, 5.7 ps |
| ss, 1.71 V, 70 C, rc low | 61.0 mV | 0 pC | 15.8 ps | 59.7 mV | 1.11 ns | 0.15 uA | 6.8, 12.8 ps |

Two crossings are kept as rows of the crossed-corner configuration, which CI runs. At sf,
1.71 V and -20 C the 1.4 V level held into the PA load is 84.82 mV from its rail against the
100 mV row (`signoff sim signoff/crossed.toml level14 --corner sf_cold`). At fs, 1.89 V and
70 C the 2 to 3 transition conducts 0.977 pC from the 1.8 V rail into the 1.4 V rail, 2%
inside the 1 pC row.

## Area and views

The drawn core of one cell is 360.99 x 499.27 um (0.180 mm2). `make layout` draws it in
Magic, extracts it and writes its LEF abstract (`build/lef/switch_core.lef`, class BLOCK,
16 pins on metal3 and metal5, the rest of its metal as obstructions). The LEF is built with
the GDS and not committed. The trim controller, placed and routed by ORFS, takes a die of
13 789 um2 (about 117 um square). The decoder, driver fronts and detector are not drawn
yet, so the area of the whole macro is not known.

## Plots

The plots are drawn by `make plots` with matplotlib, which is installed with pip into a
virtual environment outside the repository (`python3 -m venv ~/venv-plots` and
`~/venv-plots/bin/pip install matplotlib`; `PLOT_PYTHON` names another). CI does not draw
them. Each generator is in `doc/plots/` beside its picture.

![transitions](plots/transitions.png)

Cell a's PA pin on its 0 to 3 and 3 to 0 transitions at tt, ss_cold and ff_hot, timed from
the rising clock edge at the cell. Extracted core, from `signoff sim
signoff/mode_ladder.toml switching --corner X --out build/plots/switching_X` for each
corner, drawn by `doc/plots/transitions.py`.

![skew before and after trim](plots/skew_trim.png)

Skew before and after trim, worst of the 12 transitions, over the 100 samples of the trim
record at tt. Extracted core with codes from the search on the model, drawn by
`doc/plots/skew_trim.py` from the record.

![bank delay against code](plots/bank_delay.png)

Cell a's delay from the clock edge to the middle of its PA swing against its trim code, on
both edges, relative to code 8. Extracted core, one ngspice session a corner through every
code (`doc/plots/bank_sweep.tcl`, on the models, rails and netlist of the switching runs
above), drawn by `doc/plots/bank_delay.py`.

The bank is monotonic at all three corners. At tt one code moves the rising edge by
5.73 ps and the falling edge by 6.55 ps on average, so the bank spans -45.2 to +40.7 ps
and -53.2 to +45.1 ps about code 8. The step grows to 7.81 and 8.79 ps at ss_cold and
shrinks to 4.25 and 4.99 ps at ff_hot. Single steps at tt run from 4.0 to 6.6 ps on the
rise, and the smallest fall where the upper bits change (7 to 8 and 11 to 12). The sessions
took about 36 CPU s a corner.

![switch_core](switch_core.png)

The drawn core, from `build/gds/switch_core.gds` by `klayout -zz -r layout/png.py`. From
the bottom: the n06, tg10 p and n, p14 and p18 sections, each with its bank at the left,
its driver tail in the middle and its switch array at the right, and the guard bands
above the tg10 n bank.
