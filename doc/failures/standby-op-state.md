# Standby current from the comparator's operating point

With the new decoder the standby bench at ff_hot read 74.5 uA against the 30 uA row. The
operating point lists about 35 uA in each of two devices of the StrongARM comparator and
about 3 uA in everything else, as before. The comparator's latch has no defined state
outside test mode (design review, FC-8), so the operating point that starts the
transient can leave it conducting. Which solution the solver finds depends on the rest of
the circuit: with the first-cut decoder the same bench finds 2.6 uA.

Fix: the latch is cleared while test is low, which is the FC-8 repair of the detector.
The switching cells alone draw about 3 uA at ff_hot in power-down.
