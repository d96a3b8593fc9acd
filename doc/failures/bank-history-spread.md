# Transition delays that depend on the level history

With no mismatch both cells should give the same delay for each transition, but the
first switching bench at tt read 0->1 and 2->1 32 and 54 ps apart between the cells
(spread_ps 51 ps). The cells run the same transitions at different places in the
sequence, so anything that remembers earlier levels shows up as spread. Three things did:

- The off bank units' floating plates (see the note on bank units with floating plates).
  With transmission-gate units spread_ps fell to 5.6 ps at tt.
- The decoder's NAND3 stacks. Their inner nodes keep the charge of the levels before, and
  a level left through both bits broke about 20 ps earlier than one left through one bit,
  because two pull-ups turned on. The register is still two bits wide, so it always holds
  a valid level, but each enable now comes from a clock-driven pick between the decode of
  the masters (taken while the clock is high) and the decode of the slaves (while it is
  low). Every enable moves on the clock edge through the same gates, whichever bits
  changed. The breaks of one switch now agree within 2 ps over all its transitions at tt.
- The guard's inner stack nodes and the floating node between the make device and the
  guard device of each tail. They only matter where a make waits on its guard, so the make
  lags now keep the guard released at least 20 ps ahead of every make node.

With no mismatch spread_ps is now 0.65 ps at tt (switching bench). At the slow corners
one history effect remains, see the note on the guard path delay.
