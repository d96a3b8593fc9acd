# Toggle held for two clocks after the operating point

At ss_cold the first trim bench in one session failed to read cell a's delay in its
first window: the toggle flop, the cells and the reference all held level 3 over the
clock edges at 10 and 20 ns and toggled normally from 30 ns on. The operating point can
leave the toggle flop's latch half set, and it settles only on the next clock. The test
windows now start on the third clock edge, at 30 ns.
