# Bank steps on the falling edge

The first bank test stepped the code every toggle period and found the falling trim edge
non-monotonic (+12 ps then -3 ps around code 8). A unit switched off leaves its capacitor
plate floating, and right after the switch opens that plate is pulled below ground on the
next falling edge and clamped by the switch's drain diode, so the unit still loads the
node for a few cycles. In operation the codes are static, so the test now waits 25 ns
after each code change. It also showed a falling step of 4.7 ps against 6.1 ps rising;
the penultimate NMOS went from 24 to 20 um, which gives 6.1 and 5.7 ps.
