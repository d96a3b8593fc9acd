# mode-ladder

mode-ladder is a SKY130 hard macro that switches the supply pin of a 2.4 GHz power
amplifier between 0.6, 1.0, 1.4 and 1.8 V at 100 MS/s, for the asymmetric multilevel
outphasing transmitter of a wearable medical patch. It holds two identical switching
cells, one for each outphasing branch, and a production trim that aligns them in time.

Each cell decodes a 2-bit level word into one of four power switches: p18 and p14
(pfet_01v8), tg10 (a pfet_01v8 with an nfet_01v8_lvt) and n06 (nfet_01v8). A tapered
driver feeds each switch gate. Make and break leave the decoder together, the make path is
slower, and an off-sense guard in the last driver stage holds any make until every other
switch gate is sensed off. A 4-bit trim bank on the penultimate node of every driver moves
all four levels of a cell by one step a code. In test mode both cells toggle between
levels 0 and 3, an XOR compares either cell's PA pin, sliced near the middle of its
swing, with a slowed reference leg, and a StrongARM comparator judges the filtered
result; a successive-approximation search picks each cell's code.

Every block is transistors on the kit's devices. `switch_core` (arrays, tails, guard and
banks) is drawn by a Magic script, and every transistor bench simulates both cells with the core
extracted from that drawing; the decoder, the driver fronts and the detector are still
schematics. The trim controller is synthesisable SystemVerilog, placed and routed on
sky130_fd_sc_hd by ORFS, and one real-number model stands for both cells and the detector
in the logic benches and in the trim bench's search.

## Block diagram

```
 clk en level_a[1:0] ──────┐                                      v18 v14 v10 v06 (a)
                           v                                        │   │   │   │
              ┌───────────────────┐ one-hot ┌──────────────┐  ┌─────┴───┴───┴───┴─────┐
 cell a       │ level_decoder     ├────────►│ driver_front ├─►│ switch_core           ├──► pa_a
 (cell b the  │ register, test    │ enables │ first stages │  │ tails, guard, banks,  │    50 ohm ∥ 5 pF
  same)       │ toggle mux, en    │         └──────────────┘  │ switch arrays         │
              └───────────────────┘                           └──────────┬────────────┘
                        ▲ toggle            trim_a[3:0] ────────────────►│ all five banks
                        │
 phase_detector: toggle flop, reference leg (decoder, front, p18 and n06 tails, small
                 output stage, slicer, centre bank); pa_a or pa_b through a select gate
                 ─► one slicer ─► XOR ─► res_high_po RC ─► PMOS StrongARM ◄─ divider
                                                                        │ cmp
 trim controller (rtl/trim_controller.sv around rtl/trim_search.sv, sky130_fd_sc_hd):
                 test, start, clk, cmp ─► sel, strobe, centre[7:0], bank_a[3:0], bank_b[3:0];
                 code_a[3:0], code_b[3:0], done, clipped
```

## Results

Drawn core in both cells. Every figure is from the CI run of this release (`bash .ci/run`
on a clean clone, the whole `signoff run signoff/mode_ladder.toml` and the project's
tests) unless another run is named; the benches simulate `switch_core` from its
extraction and the other blocks from their schematics.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| Settled level error, both cells | 100 mV | 55.5 mV | tt | met |
| Settled level error, every corner | 100 mV | 76.4 mV | ss_cold (50.0 at ff_cold) | met |
| 10-90% transition, 0.6 to 1.8 V | 2.0 ns | 0.127 ns | ss_hot | met |
| 10-90% transition, 1.8 to 0.6 V | 2.0 ns | 0.366 ns | ss_cold | met |
| Switch drop at 36 mA, 1.8 V level | 70 mV | 59.7 mV | ss_hot | met |
| Cross-conduction charge per transition | 1 pC | 0.443 pC | ff_hot (0 at tt) | met |
| Branch skew after trim, six samples | 15 ps | 4.12 to 9.09 ps at tt; 6.27 to 15.25 ps at ss_hot (sample 3 over); 8.27 to 15.00 ps at ss_cold; 2.45 to 7.17 ps at ff | every corner | not met, pending |
| Branch skew after trim, stretch | 8 ps | 10 of 30 samples over | every corner | not met (stretch) |
| Branch skew before trim, six samples | reported | 4.12 to 7.11 ps at tt; 6.27 to 9.97 ps at ss_hot; 8.27 to 11.56 ps at ss_cold; 2.45 to 5.58 ps at ff | every corner | reported |
| Wake-up to within 2% | 10 ns | 1.18 ns (levels 0, 1 and 3; the wake bench does not run the 1.4 V level) | ss_cold | met |
| Power-down current, clock stopped | 30 uA | 3.65 uA (64.3 uA clocked) | ff_hot | met |
| Driver-rail power of both cells | 12 mW | 6.18 mW | tt | met |
| Model 10-90% transition against the extracted cells | 15% | 31.43% at tt, 14.98% at ss_hot, 16.65% at ss_cold, 21.19% at ff_hot, 15.89% at ff_cold | every corner | not met, pending |
| Logic bench failures | 0 | 0 | | met |
| Unknown outputs after reset | 0 | 0 | | met |
| Controller setup slack, 5% derate | 0 ns | 0.945 ns | slow (ss, 100 C, 1.60 V) | met |
| Controller hold slack, 5% derate | 0 ns | 0.083 ns | fast (ff, -40 C, 1.95 V) | met |
| Controller detailed-route violations | 0 | 0 | | met |
| Model's fitted p18 on-resistance (own row, `signoff/model_core.toml`) | 1.6 ohm | 1.412 ohm | tt | met |

Four planted faults, each a patch applied to a copy, are caught in the same run: the
p18 guard reading the n06 front without its sense inverter, drawn into the core, by the
switch drop row; a start edge that restarts a running search, by the logic bench; the
p18 array drawn with 380 units in place of 580, by the model's fitted p18 on-resistance
(`signoff/model_core.toml`); and straps that reach only the first row of each multi-row
block of the core, by LVS (`signoff/switch_core.toml`).

Switching bench, both cells, per transition of cell a at tt and ss_cold (the CI run).
Cell b runs the transitions in another order. Its dead times and guard margins are
within 2 ps of cell a's at tt, and within 11 ps at ss_cold, where the guard margins of
0 to 1 and 0 to 3 depend on the levels before. Dead time runs from the old switch's gate crossing its off threshold to the new
one's gate crossing its on threshold, and negative is overlap; guard margin is the make
edge minus the release of its guard; droop is the dip below the old level on an
up-step, as a share of the step.

| Transition | Dead time, tt | Guard margin, tt | Droop, tt | Charge, tt | Dead time, ss_cold | Guard margin, ss_cold |
|---|---|---|---|---|---|---|
| 0 to 1 | 33.8 ps | 30.9 ps | 1.5% | 0.0000 pC | 73.2 ps | 15.8 ps |
| 1 to 2 | 45.1 ps | 29.0 ps | 85.7% | 0.0000 pC | 87.6 ps | 39.7 ps |
| 2 to 3 | 10.1 ps | 74.3 ps | 5.3% | 0.0000 pC | 64.5 ps | 108.2 ps |
| 3 to 0 | 60.2 ps | 116.4 ps | - | 0.0000 pC | 98.9 ps | 124.1 ps |
| 0 to 2 | 44.5 ps | 40.1 ps | 15.9% | 0.0000 pC | 59.7 ps | 51.1 ps |
| 2 to 0 | 123.0 ps | 104.4 ps | - | 0.0000 pC | 197.5 ps | 116.4 ps |
| 0 to 3 | 35.5 ps | 82.7 ps | 8.5% | 0.0000 pC | 54.0 ps | 111.5 ps |
| 3 to 1 | -40.7 ps | 72.2 ps | - | 0.0000 pC | -39.3 ps | 80.8 ps |
| 1 to 3 | 32.7 ps | 58.7 ps | 34.1% | 0.0000 pC | 80.5 ps | 87.5 ps |
| 3 to 2 | -0.1 ps | 84.1 ps | - | 0.0000 pC | 23.9 ps | 102.3 ps |
| 2 to 1 | 0.7 ps | 33.6 ps | - | 0.0000 pC | 39.4 ps | 30.4 ps |
| 1 to 0 | 158.6 ps | 100.1 ps | - | 0.0000 pC | 224.2 ps | 112.1 ps |

Up-step dead time is 10 to 45 ps at tt, 9 to 62 ps at ss_hot, 50 to 88 ps at ss_cold, -16
to 45 ps at ff_hot and -2 to 44 ps at ff_cold. The guard releases every make at least
15.8 ps ahead (ss_cold, 0 to 1). The plan's 0 to 60 ps is missed at ss_cold on 0 to 1,
1 to 2, 2 to 3 and 1 to 3, at ss_hot on 1 to 2 (61.7 ps), and on 2 to 3 at ff_hot (-16.3
ps, where the overlap conducts 0.443 pC) and ff_cold (-2.1 ps, 0.051 pC);
the note on dead time over the corners says why. The droop on 1 to 2 is 79 to 97% over the corners: the
tg10 nfet gate kicks the PA pin down during the dead time (see the note on the tg10
charge kick). With mismatch the transitions' spread in the switching bench was 3.5 to
5.6 ps at tt and 3.4 to 7.6 ps at ss_hot over six samples, against a budget of 4 ps
(`signoff sim signoff/mode_ladder.toml switching --corner tt --samples 6 -j 2`, before
the p14 array was widened; see the note on the mismatch spread).

One trim code moves all twelve transitions alike at tt: 5.49 to 6.59 ps a code, mean 6.02
ps, within 9.5% of the mean (`tests/test_code_step.tcl`). At ss_cold and ff_hot the steps
were 21% and 14% apart at worst before the p14 array grew (see the note on the code-step
split).

Trim bench, every sample of the CI run. CPU is the user and system time of the sample's
ngspice runs and its search, with eight runs at a time on the machine beside the tests:

| Corner | Sample | Skew before | Skew after | Spread | code_a | code_b | Centre | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 7.11 ps | 7.11 ps | 4.14 ps | 8 | 8 | 93 | 289.1 s |
| tt | 2 | 5.27 ps | 5.27 ps | 4.40 ps | 8 | 8 | 83 | 285.3 s |
| tt | 3 | 4.94 ps | 4.94 ps | 5.19 ps | 8 | 8 | 95 | 289.0 s |
| tt | 4 | 4.12 ps | 4.12 ps | 4.03 ps | 8 | 8 | 90 | 272.5 s |
| tt | 5 | 4.25 ps | 4.25 ps | 4.72 ps | 8 | 8 | 90 | 276.4 s |
| tt | 6 | 6.88 ps | 9.09 ps | 8.67 ps | 9 | 8 | 85 | 375.6 s |
| ss_hot | 1 | 8.19 ps | 8.28 ps | 4.66 ps | 9 | 9 | 53 | 355.5 s |
| ss_hot | 2 | 7.11 ps | 7.11 ps | 6.41 ps | 8 | 8 | 44 | 257.2 s |
| ss_hot | 3 | 7.33 ps | 15.25 ps | 7.15 ps | 7 | 8 | 46 | 338.6 s |
| ss_hot | 4 | 6.27 ps | 6.27 ps | 6.67 ps | 8 | 8 | 46 | 252.7 s |
| ss_hot | 5 | 6.29 ps | 6.29 ps | 6.92 ps | 8 | 8 | 51 | 243.5 s |
| ss_hot | 6 | 9.97 ps | 12.60 ps | 12.57 ps | 9 | 8 | 41 | 329.6 s |
| ss_cold | 1 | 10.75 ps | 11.32 ps | 7.27 ps | 8 | 9 | 65 | 360.4 s |
| ss_cold | 2 | 8.88 ps | 8.88 ps | 8.81 ps | 8 | 8 | 57 | 255.1 s |
| ss_cold | 3 | 8.92 ps | 13.34 ps | 8.09 ps | 8 | 9 | 64 | 377.2 s |
| ss_cold | 4 | 8.43 ps | 8.43 ps | 7.94 ps | 8 | 8 | 61 | 272.1 s |
| ss_cold | 5 | 8.27 ps | 8.27 ps | 8.16 ps | 8 | 8 | 64 | 260.5 s |
| ss_cold | 6 | 11.56 ps | 15.00 ps | 16.18 ps | 8 | 7 | 56 | 395.0 s |
| ff_hot | 1 | 5.22 ps | 5.22 ps | 2.94 ps | 8 | 8 | 132 | 242.0 s |
| ff_hot | 2 | 3.34 ps | 3.34 ps | 2.39 ps | 8 | 8 | 130 | 259.0 s |
| ff_hot | 3 | 3.62 ps | 4.09 ps | 4.08 ps | 9 | 9 | 141 | 352.2 s |
| ff_hot | 4 | 2.45 ps | 2.45 ps | 2.48 ps | 8 | 8 | 128 | 258.5 s |
| ff_hot | 5 | 2.79 ps | 2.79 ps | 2.89 ps | 8 | 8 | 146 | 265.0 s |
| ff_hot | 6 | 4.43 ps | 6.00 ps | 5.48 ps | 8 | 7 | 128 | 364.7 s |
| ff_cold | 1 | 5.58 ps | 5.91 ps | 3.34 ps | 7 | 7 | 162 | 474.6 s |
| ff_cold | 2 | 3.94 ps | 3.94 ps | 2.72 ps | 8 | 8 | 149 | 362.6 s |
| ff_cold | 3 | 3.45 ps | 7.17 ps | 4.09 ps | 8 | 9 | 164 | 480.0 s |
| ff_cold | 4 | 2.99 ps | 2.99 ps | 2.47 ps | 8 | 8 | 155 | 350.3 s |
| ff_cold | 5 | 2.78 ps | 2.78 ps | 3.25 ps | 8 | 8 | 163 | 363.9 s |
| ff_cold | 6 | 4.71 ps | 5.77 ps | 5.96 ps | 8 | 7 | 143 | 482.2 s |

spread_ps is the largest distance of one transition's skew from the mean of the 0 to 3
and 3 to 0 skews, before trim. The detector cannot see it, so it bounds the skew after
trim from below. Every sample is within 15 ps but ss_hot sample 3 (7.33 to 15.25 ps):
cell a went one code early (7) and cell b stayed at 8, so the search turned a 7.3 ps
sample into a 15 ps one. ss_cold sample 6 ends at 15.00 ps from a spread of 16.2 ps.
In twelve samples the trim made the worst skew larger; the causes seen in the earlier runs
were the spread with the unequal code steps, the fitted selector paths, and rounding of
offsets near half an LSB (see the notes on the guard-limited skew and the slicer
mismatch). The ss_hot sample 3 case has not been traced.

With one cell's clock 30 ps late (`tests/test_trim_offset_a_late.tcl` and
`tests/test_trim_offset_b_late.tcl`, tt sample 1, the CI run) the trim gives:

| Late cell | Skew before | Skew after | Spread | code_a | code_b | Centre | CPU |
|---|---|---|---|---|---|---|---|
| a | 36.21 ps | 8.62 ps | 5.26 ps | 7 | 12 | 106 | 455 s |
| b | 32.97 ps | 7.87 ps | 2.34 ps | 8 | 3 | 93 | 433 s |

Both offset tests pass. Five codes between the cells remove about 30 ps, and what is
left is the spread and the unequal code steps of the twelve transitions.

The tg10 switch is 1000 um of pfet_01v8 at l=0.18 and 8000 um of nfet_01v8_lvt at l=0.15.
Its gate charge for a 1.8 V swing at tt is 11.6 pC on the nfet and 1.3 pC on the pfet
(p18 6.7 pC, n06 1.1 pC), from a direct simulation of `cells/switch_arrays.spice` into
50 ohm and 5 pF. In power-down at ff_hot its rail carries 0.55 uA per cell (standby bench
at ff_hot, rail current read separately).

Bench times in the CI run, as `.ci/run` prints them. For the decks the figure is ngspice's
total analysis time, which this ngspice counts in wall-clock seconds (see the note on
analysis time), so it runs high with eight runs and three test jobs sharing the 8 cores;
for the command benches it is `cpu_s`, the user and system CPU time of all their
sessions. Switching 284 to 430 s a corner, drop 72 s, wake 183 to 189 s, standby 126 s
and power 662 s (wall clock); trim 242 to 482 s a sample, 325 s on average and 162 CPU
minutes for its 30 samples; model 180 to 302 s a corner; logic 20.2 s; flow 599 s
(CPU). The crossed-corner configuration adds 396 s, the core's own configuration 263 s
and the model's fitted-core configuration 9.4 s; all bench runs together come to 259
minutes, over the plan's 150 CPU minutes for the whole run. Against the plan's CPU
targets: the trim bench is over its 2.5 minutes a sample (the note on the trim bench run
time says what was cut and what was tried); the model bench is within its 4 minutes at
four corners and over at ff_cold (302 s); the logic bench and the flow take 620 s against
their 10 minutes. The deck figures are wall-clock time under load and so do not read
against the CPU targets; in a CI run before the model was joined the power bench read
325 s against its 3 minutes. Every figure is higher than in that run (switching 102 to
145 s a corner, trim 149 to 302 s a sample), with the same circuits and the same skews and
codes; the cause has not been traced. The whole CI run took 2767 s of wall time on 8
cores, over the 30 minutes it aims at; the tests, the two offset tests among them at 455
and 433 CPU s, run beside the sign-off runs.

## Drawn core

![switch_core](doc/switch_core.png)

`layout/switch_core.tcl` draws `switch_core` in Magic from the kit's device generators
(`make layout`, about 40 s). The switch arrays are rows of 5 um units fed from both ends;
each tail's last two stages and its trim bank sit beside the array's gate feed, and the
guard's NANDs and release drivers lie in bands next to their tails. Each bank's MIM units
stand in a common-centroid grid of three rows with a dummy at each row end. Tail, guard and bank sizes are read from
`cells/` when the script runs, so the drawing follows the schematic. The script writes
`build/gds/switch_core.gds`, extracts it with Magic (capacitance only) and merges the
parallel units into `build/extracted/switch_core_merged.spice`, which every bench
simulates in both cells.

The core is 361.0 x 499.3 um (0.180 mm2). `signoff run signoff/switch_core.toml` judges
its DRC (Magic and the kit's KLayout deck), LVS against `cells/switch_core.spice`, the
p18 drop with only the core in the bench (tt, ss_hot and ff_cold) and a planted layout
fault (straps that reach only the first row of each multi-row block), which LVS must
catch.

## Crossed corners

Beyond the five locked corners, each block's shortest bench ran once at the crossings
that the specification's ranges allow, with the level rails scaled alike: sf and fs
(slow PMOS with fast NMOS and the reverse, in the kit's naming as simulated) at 1.71 V
and -20 C and at 1.89 V and 70 C, ss at 1.89 V and -20 C, ff at 1.71 V and 70 C, and res
and cap high against ff transistors (1.89 V, -20 C) and low against ss ones (1.71 V,
70 C). The runs are `signoff sim` of the switching, drop, wake and standby benches on the
drawn core of this release, one at each crossing, from a configuration with these eight
corners that is not kept; the trim bench ran two mismatch samples at each crossing on the
drawn core before the last switching changes (the interlock retune for matching and the
wider p14 array), and again at sf, 1.71 V and -20 C on this release.

| Crossing | Level error | Cross-conduction | Guard margin | Up-step dead time | Drop at 36 mA | Wake-up, levels 0, 1 and 3 | Power-down | Skew after trim, 2 samples |
|---|---|---|---|---|---|---|---|---|
| ss, 1.89 V, -20 C, rc high | 58.2 mV | 0 pC | 32.9 ps | 9 to 63 ps | 49.6 mV | 0.88 ns | 0.02 uA | 7.1, 10.7 ps |
| ff, 1.71 V, 70 C, rc low | 52.6 mV | 0 pC | 16.7 ps | 11 to 55 ps | 50.1 mV | 0.86 ns | 2.75 uA | 6.2, 6.9 ps |
| sf, 1.71 V, -20 C | 84.8 mV | 0 pC | 18.9 ps | 42 to 84 ps | 58.8 mV | 1.04 ns | 0.02 uA | 11.3, 8.9 ps |
| fs, 1.71 V, -20 C | 53.0 mV | 0 pC | 15.8 ps | 30 to 73 ps | 48.6 mV | 0.98 ns | 0.02 uA | 7.6, 10.5 ps |
| sf, 1.89 V, 70 C | 60.1 mV | 0.066 pC | 41.3 ps | -3 to 37 ps | 51.9 mV | 0.78 ns | 1.40 uA | 7.7, 7.8 ps |
| fs, 1.89 V, 70 C | 53.4 mV | 0.977 pC | 12.7 ps | -33 to 42 ps | 45.1 mV | 0.80 ns | 1.14 uA | 6.2, 6.3 ps |
| ff, 1.89 V, -20 C, rc high | 50.0 mV | 0 pC | 42.2 ps | 1 to 44 ps | 41.7 mV | 0.62 ns | 0.05 uA | 5.5, 5.7 ps |
| ss, 1.71 V, 70 C, rc low | 61.0 mV | 0 pC | 15.8 ps | 5 to 63 ps | 59.7 mV | 1.11 ns | 0.15 uA | 6.8, 12.8 ps |

Two crossings failed or came close, and both are kept as rows of `signoff/crossed.toml`,
which CI runs:

- At sf, 1.71 V and -20 C the 1.4 V level read 100.02 mV against the 100 mV row, with
  the p14 array at 720 units. p14 is the weakest switch per um, with 0.38 V of back bias
  and 1.33 V of gate drive. It now has 840 units and reads 84.8 mV (row
  `level_14_sf_cold`, on a short bench that holds level 2).
- At fs, 1.89 V and 70 C, 2 to 3 conducts 0.977 pC from the 1.8 V rail into the 1.4 V
  rail, 2% inside the 1 pC row (row `cross_conduction_fs_hot`, switching bench). It has
  not been mended; the note on cross-conduction at fs_hot says what the waveforms show.

The trim bench met 15 ps at every crossing but one sample in that run: at sf, 1.71 V and
-20 C, sample 2 read 15.04 ps with both codes at 8, from a spread of 9.3 ps in which
every transition into level 3 was 14 to 15 ps late in cell b (the p18 make path). The
interlock retune for matching that followed made the p18 make lag a long device behind a
switch. Run again on this release (`signoff sim` of the trim bench at that crossing,
two samples), the two samples end at 11.3 and 8.9 ps with spreads of 8.1 and 8.7 ps;
the table gives these figures for that crossing and the earlier run's for the others.

## Pins

These are the pins of the transistor top that the benches simulate
(`cells/mode_ladder.spice`). The trim controller drives sel, strobe, c7..c0 and the trim
banks from its own pins (vdd, test, start, trim_a, trim_b, code_a, code_b, done,
clipped), which the datasheet lists with the macro's.

| Pin | Dir | Function |
|---|---|---|
| vdrv | supply | 1.8 V driver rail for decoders, drivers, detector and every n-well. Never below v18 |
| v18_a, v14_a, v10_a, v06_a | supply | Level rails of cell a, scaled with vdrv over the corners |
| v18_b, v14_b, v10_b, v06_b | supply | Level rails of cell b |
| vss | ground | Substrate and sources |
| clk | in | 100 MHz sample clock. Every rising edge loads both level words, whatever en is |
| en | in | Asynchronous enable. Low turns every switch off; the PA pins are then held by their loads |
| la1, la0, lb1, lb0 | in | Level words of cells a and b: 0 = 0.6 V, 1 = 1.0 V, 2 = 1.4 V, 3 = 1.8 V |
| ta3..ta0, tb3..tb0 | in | Trim codes of cells a and b, offset binary (8 is mid-range) |
| test | in | Test mode: both cells toggle between levels 0 and 3 and the detector runs |
| sel, strobe, c7..c0 | in | Detector select (low picks cell a), comparator strobe and reference centre code, driven by the trim search |
| cmp | out | Comparator decision: high when the selected cell is earlier than the lock point |
| pa_a, pa_b | out | PA supply pins |

Each cell has its own level rail pins, so each branch carries its own switching current
and the benches can tell the two cells' rail currents apart.

The clock must load the wanted level word before en rises. After power-down with the
clock stopped the level register still holds the old word, and en acts without a clock
edge, so raising en first would drive the old level until the next edge.

Power-down (the 30 uA row) is en and test low with the clock held low. With the clock
running the level registers and the toggle flop keep clocking, which the standby bench
reports as the clocked current.

## Production trim

With the trim codes static the macro runs as above. To trim, raise test and then start;
the controller leaves reset on the second clock edge after test rises, takes start
through two synchroniser flops and begins a search on its rising edge, and ignores an
edge while a search runs. The search core first searches the centre code of the reference in whole LSB
steps with cell a held at code 8, then cell a, then re-centres the reference on cell a
to a quarter of a centre unit (a sixteenth of an LSB) by dithering the centre's last bit,
moves it 2 1/8 units later, and searches cell b, which then rounds to the code nearest
cell a. Every decision waits 512 clocks for the filter. The coarse pass and cell a keep
the majority of three strobes, the re-centre and cell b the majority of 127, one every
second clock. `done` rises 15 907 clocks (159.07 us) after the first edge that sees
start high, two of them in the synchroniser. The codes are read before test falls, since
dropping test returns them to 8, and are then held on the trim pins. A code at 0 or 15, or a centre at either end, means the lock point was out of
range, and the part fails trim.

In test mode the detector draws about 140 uA (slicers and divider). With test low the
select gates, slicer and divider are off, the comparator is held in reset and `cmp` is
low.

## Running it

signoff is a required tool (the project's sign-off); only its last line `SIGNOFF PASS` is
signed off. On a fresh machine with the PDK under `$PDK_ROOT`:

```
make build          # the RTL and model benches with lint, and the drawn core with its extraction and LEF
make switching      # the switching bench of both cells at tt, printing its figures
make test           # the project's own tests, as CI runs them
```

`bash .ci/run` installs what is missing, builds, and runs `make test` beside `signoff run`
on every configuration in `signoff/`, then prints the CPU time of every bench run and the
open items in `signoff/pending`. `make bench BENCH=drop CORNER=ss_hot` runs any one bench
at one corner. `make flow` runs the trim controller through the OpenROAD flow, `make
trim100` the 100-sample trim record at tt (about two hours on three cores), and `make
plots` the datasheet's plots, with matplotlib from a virtual environment outside the
repository (`PLOT_PYTHON`), since CI draws none. matplotlib is the one plotting library
the project uses.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE block a file. `switch_core`, `level_decoder`, `driver_front`, `phase_detector` and `strongarm_comparator` are the blocks signoff lists; `switching_cell` and `mode_ladder` are the levels above them |
| `benches/` | ngspice decks, their post scripts, the trim bench and the measurement procedures |
| `rtl/` | The trim controller and its search core |
| `model/` | The real-number model of both cells' level transitions and the detector, its Icarus benches and the search runner |
| `layout/` | The Magic script of the drawn core, its extraction, unit merge and LEF, and the picture script |
| `flow/` | The OpenROAD flow script of the trim controller, its configuration and constraints |
| `signoff/` | The sign-off configurations (the macro, the drawn core alone, the model fitted to the core, the crossed corners), the locked limits and the pending list |
| `tests/` | The project's own tests, their cases, and the planted-fault patches |
| `doc/` | The datasheet, its plots and their generators, the 100-sample trim record, the design review table and the notes on design failures |
