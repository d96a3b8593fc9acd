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

This is the first cut: every block is transistors on the kit's devices and every figure
below is from the schematic (no layout yet).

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
| Branch skew after trim, six samples | 15 ps | 3.6 to 13.8 ps at tt; 4.3 to 24.3 ps at ss (3 of 12 samples over); 2.3 to 5.2 ps at ff (two samples each) | every corner | not met, pending |
| Branch skew before trim, six samples | reported | 3.6 to 13.8 ps at tt; 4.3 to 24.3 ps at ss; 2.3 to 8.3 ps at ff | every corner | reported |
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

The skew rows above come from the trim bench on the switching cell whose guard releases
before the make, run as `signoff sim signoff/mode_ladder.toml trim --corner tt -j 2` (six
samples), `signoff sim signoff/mode_ladder.toml trim --corner ss_cold,ss_hot -j 2` (six
samples each) and `signoff sim signoff/mode_ladder.toml trim --corner ff_hot,ff_cold
--samples 2 -j 2`, schematic:

| Corner | Sample | Skew before | Skew after | Spread | code_a | code_b | Centre | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 11.72 ps | 7.20 ps | 5.51 ps | 8 | 9 | 114 | 182 s |
| tt | 2 | 3.60 ps | 3.60 ps | 4.44 ps | 8 | 8 | 110 | 94 s |
| tt | 3 | 9.23 ps | 9.23 ps | 6.96 ps | 8 | 8 | 107 | 112 s |
| tt | 4 | 8.22 ps | 8.22 ps | 6.62 ps | 8 | 8 | 105 | 95 s |
| tt | 5 | 7.56 ps | 7.40 ps | 7.28 ps | 7 | 7 | 105 | 131 s |
| tt | 6 | 13.80 ps | 13.80 ps | 12.02 ps | 8 | 8 | 113 | 82 s |
| ss_hot | 1 | 16.61 ps | 9.99 ps | 9.04 ps | 8 | 9 | 54 | 209 s |
| ss_hot | 2 | 4.30 ps | 4.30 ps | 4.49 ps | 8 | 8 | 51 | 136 s |
| ss_hot | 3 | 10.86 ps | 10.86 ps | 9.47 ps | 8 | 8 | 50 | 127 s |
| ss_hot | 4 | 9.41 ps | 9.41 ps | 8.56 ps | 8 | 8 | 47 | 139 s |
| ss_hot | 5 | 12.02 ps | 11.72 ps | 9.86 ps | 9 | 9 | 53 | 197 s |
| ss_hot | 6 | 15.51 ps | 15.51 ps | 14.86 ps | 8 | 8 | 52 | 140 s |
| ss_cold | 1 | 18.42 ps | 12.31 ps | 10.61 ps | 8 | 9 | 64 | 244 s |
| ss_cold | 2 | 5.81 ps | 5.81 ps | 5.01 ps | 8 | 8 | 32 | 159 s |
| ss_cold | 3 | 15.46 ps | 22.84 ps | 13.01 ps | 8 | 9 | 64 | 243 s |
| ss_cold | 4 | 11.00 ps | 11.00 ps | 9.47 ps | 8 | 8 | 58 | 152 s |
| ss_cold | 5 | 10.36 ps | 10.36 ps | 11.38 ps | 8 | 8 | 36 | 147 s |
| ss_cold | 6 | 24.29 ps | 24.29 ps | 18.85 ps | 8 | 8 | 66 | 152 s |
| ff_hot | 1 | 7.90 ps | 5.12 ps | 4.05 ps | 8 | 9 | 181 | 232 s |
| ff_hot | 2 | 2.26 ps | 2.26 ps | 3.18 ps | 8 | 8 | 183 | 155 s |
| ff_cold | 1 | 8.34 ps | 5.24 ps | 3.73 ps | 7 | 8 | 205 | 296 s |
| ff_cold | 2 | 2.89 ps | 2.89 ps | 3.32 ps | 8 | 8 | 203 | 210 s |

spread_ps is the largest distance of one transition's skew from the mean of the 0 to 3
and 3 to 0 skews, before trim; the detector cannot see it, so it bounds the skew after
trim from below. Of the three samples over 15 ps, ss_cold sample 6 (spread 18.9 ps) and
ss_hot sample 6 (14.9 ps) are over on their spread alone with both codes at 8. In
ss_cold sample 3 the detector saw cell b 4.2 ps earlier than its PA pin shows (the
fitted selector paths), which with a 12.5 ps LSB rounded a -2.5 ps offset up by one
code, and with a spread of 13 ps the worst transition went from 15.5 to 22.8 ps. One code moves the rising PA edge 9.0 ps and the falling one 6.6 ps at
tt (`tests/test_bank.tcl`), 31% apart against the plan's 10%, which turns several codes
of correction into a few ps between transitions.

The tg10 switch is 1000 um of pfet_01v8 at l=0.18 and 8000 um of nfet_01v8_lvt at l=0.15.
Its gate charge for a 1.8 V swing at tt is 11.6 pC on the nfet and 1.3 pC on the pfet
(p18 6.7 pC, n06 1.1 pC), from a direct simulation of `cells/switch_arrays.spice` into
50 ohm and 5 pF. In power-down at ff_hot its rail carries 0.55 uA per cell (standby bench
at ff_hot, rail current read separately).

Bench CPU times in the CI run (ngspice analysis time, as `.ci/run` prints them):
switching 88 to 353 s (118 s at tt, 353 s at ss_cold), drop 24 s, wake 82 to 94 s,
standby 55 s, power 300 s, trim 294 to 473 s a sample. The switching bench at ss_cold,
the power bench and the trim bench are over the plan's targets of 3, 3 and 2.5 minutes.
The trim bench now runs one ngspice session a sample: 82 to 112 s at tt when both codes
stay at 8 and 131 to 182 s when the session resumes at new codes, and up to 296 s at
ff_cold, with two samples running at a time and other runs on the machine (`cpu_s`, user
and system time of ngspice). A tt sample took 88 s with the codes at 8 on a quieter
machine, so the figure depends strongly on the load, and the 2.5 minute target is met
only on a quiet machine.

Dead time, droop and guard margin are reported, not limited. The plan's budgets for them
(0 to 100 ps, 33%, 30 ps) are not met in this cut; `doc/failures/guard-path-delay.md` and
`doc/failures/tg10-charge-kick.md` say why.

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
make switching      # the switching bench of both cells at tt, printing its figures
make test           # the project's own tests, as CI runs them
```

`bash .ci/run` installs what is missing, builds, runs `make test`, then `signoff run` on
the whole configuration, and prints the CPU time of every bench run and the open items
in `signoff/pending`. `make bench BENCH=drop CORNER=ss_hot` runs any one bench at one
corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE block a file. `switch_core`, `level_decoder`, `driver_front`, `phase_detector` and `strongarm_comparator` are the blocks signoff lists; `switching_cell` and `mode_ladder` are the levels above them |
| `benches/` | ngspice decks, their post scripts, the trim bench and the measurement procedures |
| `rtl/` | The trim search core |
| `model/` | The real-number detector model, its Icarus bench and the search runner |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | The project's own tests, their cases, and the planted-fault patches |
| `doc/` | The design review table and the notes on design failures |
