# Transition delays that depend on the bank's history

With no mismatch both cells should give the same delay for each transition, but the
switching bench at tt reads 0->1 39 ps and 2->1 54 ps apart between the cells. The
difference follows the history of the tg10 trim node. A bank unit that is switched off
leaves its capacitor plate floating (see the note on bank steps), and the first falling
make edge after a long idle time pulls that plate below ground onto its switch's drain
diode, which loads the node until the plate has been pumped to its running level. In the
bench the first tg10 make of each cell comes at a different place in the sequence.

The same happens in use when a level has not been used for a while, so it is a real
delay error and not only a bench artefact. The spread_ps figure includes it (51 ps at tt).

Open: a bank whose off units cannot float (switch on the node side, capacitor to ground)
is a topology change of the bank. Until then the bench could toggle every level in its
settling symbols, so that spread_ps shows the mismatch it is meant to show.
