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
levels 0 and 3, an XOR compares either cell with a slowed reference leg, and a StrongARM
comparator judges the filtered result; a successive-approximation search picks each
cell's code.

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
                        ▲ toggle            trim_a[3:0] ────────────────►│ p18 trim node
                        │                                                v
 phase_detector: toggle flop, reference leg (decoder, front and p18 tail copy, centre bank)
                 tap gates with select ─► XOR ─► res_high_po RC ─► PMOS StrongARM ◄─ divider
                                                                        │ cmp
 trim search (rtl/trim_search.sv): sel, strobe, centre[7:0], bank_a[3:0], bank_b[3:0]
```

## Results

Schematic, first cut. Each figure is from `signoff run signoff/mode_ladder.toml` (the
whole sign-off, RESULTS_RUN) unless another run is named.

RESULTS_TABLE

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
search. The search core first searches the 8-bit centre code of the reference with cell a
held at code 8, then cell a, then re-centres the reference on cell a in quarter steps and
moves it half a step later, then searches cell b. Every decision waits 512 clocks for the
filter and keeps the majority of three strobes. A search takes 11 397 clocks (114 us). The
codes found are then held on the trim pins. A code at 0 or 15, or a centre at either end,
means the lock point was out of range, and the part fails trim.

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
