# Operating point lost at the cold corners

The switching bench at ss_cold and ss_hot failed its operating point (gmin and source
stepping both failed) and fell back to a transient start that ran for more than 15
minutes. The same deck had only just converged before, through source stepping. Removing
parts one at a time showed two contributors: the threshold replicas, whose diode nodes
are fed by 1.5 uA sources, and the kit buffers that feed the clock and level words.
Neither is wrong, and the solver found the point as soon as it had a start near it.

The bench now gives the replica nodes a `.nodeset` near their expected voltage and puts a
1 Tohm shunt on every node (`.options rshunt=1e12`), which moves no current that any
figure can see (below 10 nA in the whole deck). The bench then starts directly at every
corner and at both crossings.

A one-hot level register was tried on the way and dropped. Its four flops can come up
with more than one level selected, which made the operating point of the full bench
depend on luck, and the register as now built (two bits, with the clock picking the
decode) always holds a valid level. The guard still holds every switch off while more
than one is commanded (each tail has a 0.42 um pull-up on its make side that the guard
turns on), so no gate floats in such a state.
