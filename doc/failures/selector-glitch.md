# Selector glitch in the trim characterisation

The first trim runs fitted the selector path of cell b 5 ps faster than that of cell a
and moved cell b one to two codes late. The XOR average of cell b was taken over a window
that began as `sel` changed, and the NAND selector glitches for a few tens of ps while
both its halves switch. The window for cell b now starts 5 ns after `sel` moves. In the
search `sel` changes only between phases, 512 clocks before any strobe.
