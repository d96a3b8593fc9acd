# Selector glitch in the trim characterisation

The first trim runs fitted the selector path of cell b 5 ps faster than that of cell a
and moved cell b one to two codes late. The XOR average of cell b was taken over a window
that began as `sel` changed, and the selector glitches for a few tens of ps while its
halves switch. In the trim bench `sel` now changes 3 ns before a window, away from any
edge, and every window starts on a clock edge. In the search `sel` changes only between
phases, 512 clocks before any strobe.
