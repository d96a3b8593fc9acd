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
banks) is drawn by a Magic script, and every bench simulates both cells with the core
extracted from that drawing; the decoder, the driver fronts and the detector are still
schematics.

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
 trim search (rtl/trim_search.sv): sel, strobe, centre[7:0], bank_a[3:0], bank_b[3:0]
```

## Results

Schematic, first cut. Each figure is from the whole sign-off run described below the
table unless another run is named.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| Settled level error, both cells | 100 mV | 60.6 mV | tt | met |
| Settled level error, every corner | 100 mV | 89.5 mV | ss_cold (51.8 at ff_cold) | met |
| 10-90% transition, 0.6 to 1.8 V | 2.0 ns | 0.110 ns | ss_hot | met |
| 10-90% transition, 1.8 to 0.6 V | 2.0 ns | 0.553 ns | ss_cold | met |
| Switch drop at 36 mA, 1.8 V level | 70 mV | 59.7 mV | ss_hot | met |
| Cross-conduction charge per transition | 1 pC | 0.247 pC | ff_hot (0.170 at tt) | met |
| Branch skew after trim, six samples | 15 ps | 3.77 to 9.51 ps at tt; 6.86 to 15.91 ps at ss_cold (sample 6 over); 5.09 to 7.02 ps at ss_hot, 2.46 to 5.70 ps at ff (two samples each) | every corner, drawn core | not met, pending |
| Branch skew before trim, six samples | reported | 3.77 to 7.12 ps at tt; 6.86 to 11.95 ps at ss_cold; 5.09 to 7.02 ps at ss_hot; 2.46 to 3.90 ps at ff | every corner, drawn core | reported |
| Wake-up to within 2% | 10 ns | 1.35 ns | ss_cold | met |
| Power-down current, clock stopped | 30 uA | 2.96 uA (22.0 uA clocked) | ff_hot | met |
| Driver-rail power of both cells | 12 mW | 4.77 mW | tt | met |
| Model transition agreement | 15% | not built | | pending |
| Logic bench, reset test, flow slack and routing | 0 | not built | | pending |

The sign-off run is the whole `signoff run signoff/mode_ladder.toml` of the CI run
(`bash .ci/run` on a clean clone, 2260 s of wall time on 8 cores), schematic only. One of
its 30 trim samples (ff_cold sample 3) gave no figure, because two rows of its waveform
file printed the same time; the print precision has been raised since. The skew figures
combine that run with the whole run before it, which had the same circuits.

Switching bench at tt, both cells, per transition (the CI run):

| Transition | Dead time | Droop | Guard margin | Charge |
|---|---|---|---|---|
| 0 to 1 | 80 ps | 42% | -36 ps | 0.001 pC |
| 1 to 2 | -23 ps | 60% | -166 ps | 0.040 pC |
| 2 to 3 | 161 ps | 27% | -268 ps | 0.170 pC |
| 3 to 0 | 184 ps | 6% | -80 ps | 0.013 pC |
| 0 to 2 | 81 ps | 46% | -161 ps | 0.051 pC |
| 2 to 0 | 220 ps | 6% | -119 ps | 0.019 pC |
| 0 to 3 | 73 ps | 42% | -124 ps | 0.095 pC |
| 3 to 1 | 136 ps | 4% | -155 ps | 0.002 pC |
| 1 to 3 | -30 ps | 57% | -259 ps | 0.082 pC |
| 3 to 2 | 136 ps | 9% | -252 ps | 0.023 pC |
| 2 to 1 | 171 ps | 10% | -54 ps | 0.017 pC |
| 1 to 0 | 30 ps | 31% | -140 ps | 0.045 pC |

Cell b, running the transitions in another order, gives the same figures within 2 ps,
2% and 0.002 pC.

The skew rows above come from the trim bench on the drawn core (`make layout`, then
`signoff sim signoff/mode_ladder.toml trim --corner tt --samples 6 -j 2`, the same at
ss_cold, and `signoff sim signoff/mode_ladder.toml trim --corner ss_hot,ff_hot,ff_cold
--samples 2 -j 2`), with the resized banks and the retimed interlock. CPU is the user and
system time of the sample's ngspice session, with two samples running at a time and
other runs on the machine:

| Corner | Sample | Skew before | Skew after | Spread | code_a | code_b | Centre | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 3.84 ps | 3.84 ps | 2.26 ps | 8 | 8 | 91 | 191.6 s |
| tt | 2 | 5.27 ps | 5.27 ps | 4.09 ps | 8 | 8 | 83 | 190.8 s |
| tt | 3 | 5.00 ps | 4.87 ps | 5.19 ps | 7 | 7 | 90 | 193.6 s |
| tt | 4 | 5.07 ps | 5.07 ps | 5.78 ps | 8 | 8 | 88 | 151.6 s |
| tt | 5 | 3.77 ps | 3.77 ps | 4.76 ps | 8 | 8 | 88 | 178.7 s |
| tt | 6 | 7.12 ps | 9.51 ps | 8.02 ps | 8 | 7 | 81 | 257.1 s |
| ss_cold | 1 | 7.37 ps | 11.18 ps | 5.58 ps | 8 | 9 | 63 | 290.7 s |
| ss_cold | 2 | 8.60 ps | 8.60 ps | 6.46 ps | 8 | 8 | 57 | 197.1 s |
| ss_cold | 3 | 8.81 ps | 8.45 ps | 9.14 ps | 7 | 7 | 59 | 253.4 s |
| ss_cold | 4 | 11.95 ps | 11.95 ps | 12.26 ps | 8 | 8 | 60 | 153.9 s |
| ss_cold | 5 | 6.86 ps | 6.86 ps | 7.54 ps | 8 | 8 | 65 | 168.4 s |
| ss_cold | 6 | 11.77 ps | 15.91 ps | 15.22 ps | 8 | 7 | 55 | 225.6 s |
| ss_hot | 1 | 5.09 ps | 5.09 ps | 3.27 ps | 8 | 8 | 49 | 117.8 s |
| ss_hot | 2 | 7.02 ps | 7.02 ps | 5.13 ps | 8 | 8 | 43 | 126.8 s |
| ff_hot | 1 | 2.46 ps | 2.46 ps | 1.37 ps | 8 | 8 | 131 | 130.0 s |
| ff_hot | 2 | 3.12 ps | 5.70 ps | 2.64 ps | 9 | 8 | 133 | 205.0 s |
| ff_cold | 1 | 3.12 ps | 5.21 ps | 1.97 ps | 8 | 9 | 164 | 333.4 s |
| ff_cold | 2 | 3.90 ps | 3.90 ps | 3.03 ps | 8 | 8 | 148 | 264.1 s |

spread_ps is the largest distance of one transition's skew from the mean of the 0 to 3
and 3 to 0 skews, before trim. The detector cannot see it, so it bounds the skew after
trim from below. Every sample is within 15 ps but ss_cold sample 6
(15.91 ps), which is over on its spread: before trim its 2 to 1 and 2 to 0 skews sit
15 ps from the 0 to 3 and 3 to 0 mean, and the one code that nulled that mean moved
2 to 1 by 10.1 ps against 7.4 ps on 0 to 3. Six samples are over the 8 ps stretch
target, three of them (ss_cold samples 2, 3 and 4) with both codes equal and spreads of
6.5 to 12.3 ps. In five samples the trim made the worst skew larger. In
tt sample 6 and ss_cold sample 6 the detector nulled the 0 to 3 and 3 to 0 mean and the
other transitions moved further, from the spread and the unequal code steps. In ss_cold
sample 1 the fitted selector paths were 2.5 ps apart (see the note on the slicer
mismatch), so the detector saw cell b 4.3 ps early instead of 1.8 ps, about half an
LSB, and cell b went one code late (7.37 to 11.18 ps). In ff_hot sample 2 and ff_cold
sample 1 an offset of about 0.45 LSB was rounded to a whole code (3.1 to 5.7 ps and 3.1
to 5.2 ps).

With one cell's clock 30 ps late (`tclsh tests/run.tcl tests/test_trim_offset_a_late.tcl`
and `tests/test_trim_offset_b_late.tcl`, tt sample 1, drawn core) the trim gives:

| Late cell | Skew before | Skew after | Spread | code_a | code_b | Centre | CPU |
|---|---|---|---|---|---|---|---|
| a | 35.51 ps | 8.36 ps | 5.63 ps | 8 | 13 | 107 | 283 s |
| b | 32.44 ps | 4.78 ps | 2.89 ps | 9 | 4 | 94 | 277 s |

Both offset tests pass. Five codes between the cells remove about 30 ps, and what is
left is the spread and the unequal code steps of the twelve transitions.

The tg10 switch is 1000 um of pfet_01v8 at l=0.18 and 8000 um of nfet_01v8_lvt at l=0.15.
Its gate charge for a 1.8 V swing at tt is 11.6 pC on the nfet and 1.3 pC on the pfet
(p18 6.7 pC, n06 1.1 pC), from a direct simulation of `cells/switch_arrays.spice` into
50 ohm and 5 pF. In power-down at ff_hot its rail carries 0.55 uA per cell (standby bench
at ff_hot, rail current read separately).

Bench CPU times in the CI run (ngspice analysis time, as `.ci/run` prints them):
switching 88 to 353 s (118 s at tt, 353 s at ss_cold), drop 24 s, wake 82 to 94 s,
standby 55 s, power 300 s, trim 294 to 473 s a sample. The switching bench at ss_cold,
the power bench and the trim bench are over the plan's targets of 3, 3 and 2.5 minutes.
On the drawn core the trim bench took 118 to 333 s a sample in the runs above, 202 s
on average: 118 to 197 s when both codes stay at 8 (264 s at ff_cold) and 205 to 333 s
when the session resumes at new codes (`cpu_s`, user and system time of ngspice, two
samples at a time with other runs on the machine). That is over the plan's 2.5 minutes
on average, and the worst sample, ff_cold sample 1, is over 5 minutes. For 30 samples it
comes to about 100 CPU minutes. The same tt sample took 245 s with the bench before the
last changes and 231 s with it, run side by side (see the note on the trim bench run
time).

Dead time, droop and guard margin are reported, not limited. The plan's budgets for them
(0 to 100 ps, 33%, 30 ps) are not met in this cut; `doc/failures/guard-path-delay.md` and
`doc/failures/tg10-charge-kick.md` say why.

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
wider p14 array).

| Crossing | Level error | Cross-conduction | Guard margin | Up-step dead time | Drop at 36 mA | Wake-up | Power-down | Skew after trim, 2 samples |
|---|---|---|---|---|---|---|---|---|
| ss, 1.89 V, -20 C, rc high | 58.2 mV | 0 pC | 32.9 ps | 9 to 63 ps | 49.6 mV | 0.88 ns | 0.02 uA | 7.1, 10.7 ps |
| ff, 1.71 V, 70 C, rc low | 52.6 mV | 0 pC | 16.7 ps | 11 to 55 ps | 50.1 mV | 0.86 ns | 2.75 uA | 6.2, 6.9 ps |
| sf, 1.71 V, -20 C | 84.8 mV | 0 pC | 18.9 ps | 42 to 84 ps | 58.8 mV | 1.04 ns | 0.02 uA | 7.6, 15.0 ps |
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

The trim bench met 15 ps at every crossing but one sample: at sf, 1.71 V and -20 C,
sample 2 read 15.04 ps with both codes at 8, from a spread of 9.3 ps in which every
transition into level 3 was 14 to 15 ps late in cell b (the p18 make path). The
interlock retune for matching that followed made the p18 make lag a long device behind a
switch for that reason, and the crossing has not been run again since.

## Pins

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

With the trim codes static the macro runs as above. To trim, raise test and start the
search. The search core first searches the centre code of the reference in whole LSB
steps with cell a held at code 8, then cell a, then re-centres the reference on cell a
to a quarter of a centre unit (a sixteenth of an LSB) by dithering the centre's last bit,
moves it 2 1/8 units later, and searches cell b, which then rounds to the code nearest
cell a. Every decision waits 512 clocks for the filter. The coarse pass and cell a keep
the majority of three strobes, the re-centre and cell b the majority of 127, one every
second clock. A search takes 15 905 clocks (159 us). The codes found are then held on the
trim pins. A code at 0 or 15, or a centre at either end, means the lock point was out of
range, and the part fails trim.

In test mode the detector draws about 140 uA (slicers and divider). With test low the
select gates, slicer and divider are off, the comparator is held in reset and `cmp` is
low.

## Running it

signoff is a required tool (the project's sign-off); only its last line `SIGNOFF PASS` is
signed off. On a fresh machine with the PDK under `$PDK_ROOT`:

```
make build          # the search core's bench and the drawn core with its extraction
make switching      # the switching bench of both cells at tt, printing its figures
make test           # the project's own tests, as CI runs them
```

`bash .ci/run` installs what is missing, builds, runs `make test`, then `signoff run` on
every configuration in `signoff/`, and prints the CPU time of every bench run and the open items
in `signoff/pending`. `make bench BENCH=drop CORNER=ss_hot` runs any one bench at one
corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE block a file. `switch_core`, `level_decoder`, `driver_front`, `phase_detector` and `strongarm_comparator` are the blocks signoff lists; `switching_cell` and `mode_ladder` are the levels above them |
| `benches/` | ngspice decks, their post scripts, the trim bench and the measurement procedures |
| `rtl/` | The trim search core |
| `model/` | The real-number detector model, its Icarus bench and the search runner |
| `layout/` | The Magic script of the drawn core, its extraction and unit merge, and the picture script |
| `signoff/` | The sign-off configurations (the macro, the drawn core alone, the crossed corners), the locked limits and the pending list |
| `tests/` | The project's own tests, their cases, and the planted-fault patches |
| `doc/` | The design review table and the notes on design failures |
