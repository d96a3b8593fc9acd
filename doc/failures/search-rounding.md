# Rounding between the cells in the search

The search truncated in every phase, so cell b ended between -0.75 and +0.5 LSB from
cell a, and with the comparator's noise of about 0.3 mV rms against a quarter-LSB centre
unit of 0.21 mV at ff the last bits were mostly noise.

The re-centre on cell a now resolves a quarter of a centre unit by dithering the centre's
last bit over eight toggle periods, and the reference is then moved 2 1/8 units later,
half an LSB plus half of that step, so that cell b rounds to the nearest code. The
re-centre and the cell b search strobe 127 times a decision. On the model, with noise,
cell b ends at most 0.53 LSB from cell a at tt and 0.54 LSB at ff, over offsets swept in
sixteenths of an LSB (`tests/test_search.tcl`). The dither is modelled as an ideal
average. On transistors a bank unit that is switched off keeps some load for a few edges
(see the note on bank steps), so the dithered unit may weigh a little more than its
share.
