# XOR output high outside test mode

With test low the cell side of the selector read high and the reference side low, so the
XOR output sat at vdrv and the filter charged towards it. On entering test mode the first
decision would then have waited several filter time constants for the filter to come
down. The reference tap gate now holds its side in the same state as the cell side while
test is low. The detector test starts with test low for 10 ns and checks the filter's
decay from its initial value.
