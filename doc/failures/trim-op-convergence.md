# Operating point of the comparator session at ss_cold

One ss_cold sample stopped the trim bench: the operating point of its comparator session,
with the clock stopped and the comparator inputs held by the testbench, failed with a
time step too small. A 1e12 ohm shunt on every node (`rshunt`), far above any resistance
in the macro, lets it converge, so the trim bench's sessions carry it.
