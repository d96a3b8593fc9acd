# Level register never loaded

The first switching run held level 0 for the whole sequence. The test-mode multiplexer in
front of each level register had its transmission-gate controls crossed, so with `test`
low neither gate passed the level word. Swapping `sel` and `sel_b` on both gates fixed it;
the switching bench then followed the word.
