# Trim over-corrects a large offset

With cell b's clock 30 ps late (tt, sample 1) the search moved cell b six codes earlier and
left it 17 ps early on average over the 12 transitions; with cell a late it moved cell b
four codes later and left 5 ps. One code moves the sensed p18 trim node by 6 ps, but it
moves the PA edges by about 9 ps: every driver carries a bank, and in this cut the makes
are set by the guard, which follows the old switch's break, so the shifts add up. The
detector sees the trim node, so the search corrects the trim-node offset and the outputs
go past. The fix belongs with the guard timing (see the note on the guard path); the
test case stays in as a listed miss.
