# Bank units with floating plates

The first bank put each unit's MIM capacitor on the trim node and switched its bottom
plate to vss with an NMOS. A unit switched off left that plate floating, and after an idle
period the first falling edges pulled it below ground onto the switch's drain diode, so
the unit kept loading the node for a few cycles. The falling step was non-monotonic
(+12 ps then -3 ps around code 8) until the bank test waited 25 ns after each code change.

Each unit is now a transmission gate on the node side and a MIM capacitor whose bottom
plate is on vss. The gate passes both edges in full, and an off unit leaves only the
gate's junction and overlap on the node. Its complements come from four small inverters in
switch_core that serve all five banks.

The off-state load, from a charge ramp on the p18 bank alone at tt:

| Bank state | Load on tr18 |
|---|---|
| every unit off | 196 fF |
| code 8 | 1.39 pF |
| one unit (code step) | about 150 fF |

So an off bank costs about 1.3 units on the node, the same at every code. The bank test
(`tclsh tests/run.tcl tests/test_bank.tcl`) now reads 6.10 ps a code on the rising PA
edge and 6.42 ps on the falling one at tt, 5% apart, with every step between 5.4 and
6.8 ps.
