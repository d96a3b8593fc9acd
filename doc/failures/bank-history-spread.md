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
- The node between the make device and the guard device of each tail. With both off it
  floated and leaked up between uses (1.17 V on the first use at ss_hot, -0.13 V right
  after one), and the tg10 nfet make, which in practice waits on its guard, came 20 ps
  later on a first use (spread_ps 22.5 ps at ss_hot). A 0.42 um NMOS now clears that node
  while the switch is commanded off.
- The guard's inner stack nodes. They matter only where a make waits on its guard, which
  is the tg10 nfet make, and they leave 4.6 ps on 0->1 at ss_hot.

With no mismatch spread_ps is now 0.68 ps at tt and 4.55 ps at ss_hot (switching bench).
