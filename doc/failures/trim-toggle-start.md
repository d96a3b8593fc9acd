# Toggle held for two clocks after the operating point

At ss_cold the first trim bench in one session failed to read cell a's delay in its
first window: the toggle flop, the cells and the reference all held level 3 over the
clock edges at 10 and 20 ns and toggled normally from 30 ns on. The operating point can
leave the toggle flop's latch half set, and it settles only on the next clock. The test
windows were then moved to 40 ns, which cost 20 ns of test mode.

A nodeset on the toggle flop's slave changed nothing, because the operating point
converged to the same state. An initial condition on the slave does hold it, and the
toggle then flips from the first edge. That alone was not enough. The level registers'
slaves also start in either state, and with one cell's clock 30 ps late (the offset
test, drawn core, tt) the reference leg started at level 3 and made no edge at 10 ns.
Its first fall at 20 ns came 157 ps late. With the reference high at the operating
point, the centre units that are off have their floating plates near ground, and the
first fall pulls them onto their switches' drain diodes. The fit then read a negative
centre step on the falling edge and the search missed by 26 ps.

The trim bench now sets the toggle high and every level register's slave (both cells
and the reference leg) at level 0 by initial conditions. Every path makes its first
edge from 0 to 3 at 10 ns, and the first window starts at 20 ns. On the drawn core at
tt sample 1 the edges at 20 and 30 ns then agree with the same setting's later edges to
1.3 ps on the reference fall and 0.4 ps on the PA pins, and each window's XOR point uses
its own delays, so the remainder does not enter the fit.
