# No comparator decision at ss_hot in the trim bench

At ss_hot one sample decided 1 at every input from -6 to +6 mV. The trim bench strobed
the comparator for 2 ns, and at ss_hot the latch had not resolved the smallest inputs by
then, so the output latch kept its earlier state. The strobe is now 4.9 ns wide, about
what one clock of the search gives, and the inputs run from -10 to +10 mV.
