# Trim bench run time

The first trim bench ran four ngspice sessions a sample and took 300 to 470 s of CPU.
About 17 s of each session is spent reading the kit's models and setting up the netlist,
before any analysis. The bench now runs one session in pipe mode: test mode and the skew
at mid codes in one transient, which stops while the fit and the search run, then
resumes at the codes found. The comparator's offset is measured in the same test-mode
window as the XOR averages, with its inputs forced through 1 kOhm, since the XOR average
is read before the filter. Five test windows of one toggle period each replace the four
50 ns settings, and each skew run is the 13-symbol sequence that holds all twelve
transitions. On the schematic a sample took 82 to 112 s at tt when the codes stayed at 8.

On the drawn core the same bench took 243 to 249 s a sample with the codes unchanged, at
tt and at ss_cold. The circuit has about 6000 equations
and every time point costs about 30 ms, so the time goes with the number of time points.
The bench now prints the analysis time of each part:

| Part | Simulated | Analysis, tt sample 1 (50 ps limit) | ss_cold sample 3 (50 ps) |
|---|---|---|---|
| Test mode | 140 ns | 127 s | 128 s |
| Skew at mid codes | 145 ns | 115 s | 115 s |
| Skew at the codes found | 170 ns | not run | |

Test mode is busy all the way through (both cells toggle, the reference, the XOR and the
comparator every 10 ns), so a larger time step saves little there. The skew runs are
quiet for most of each 10 ns symbol, and about half their time points sat at the 50 ps
limit. What was changed:

- The largest time step is 200 ps. The mid-code skew run at ss_cold sample 3 fell from
  107 to 81 s. Its twelve skews moved by 0.9 ps at most and the worst of them by 0.3 ps;
  a change to the test windows alone moved one of them by 0.4 ps at 50 ps, so this is
  about the numerical noise of the skew. At tt a 500 ps limit moved none of them by more
  than 0.2 ps, and the resumed run took 92 s there.
- The comparator is strobed only during its seven offset steps instead of on every clock.
- Two settling symbols in place of four before the skew at the codes found.
- Test mode got 30 ns longer, because each later setting now waits 16 ns after its code
  change and the first window starts 10 ns later (see the note on the slicer mismatch
  and the comment in the bench), which costs more than the strobes save.

A sample now takes about 220 to 240 s with unchanged codes, against 2.5 minutes on
average and 5 minutes at worst. The figures of every run are in the README. Test mode is
now the larger part. Shortening it further would take a defined start for the toggle
flop (the first window waits 30 ns for it) or fewer windows, and the XOR fit needs two
windows of each cell at the same settings to tell their paths apart.
