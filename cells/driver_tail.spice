* mode-ladder driver tails: last two stages and the off-sense guard

* PMOS switch gate: make pulls the gate low through the guard
.subckt tail_p in trim gate rel vdrv vss pm=16 nm=5 wlp=300 wln=240 wlg=320
* penultimate stage; its bank unit scales with it, so every tail steps alike. P is near
* three times N, so the bank steps the rising and falling trim edges alike.
xpp trim in vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.18 m={pm} mult={pm}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn trim in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={nm} mult={nm}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* last stage: break pull-up, make pull-down over the guard
xlp gate trim vdrv vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 m={wlp/5} mult={wlp/5}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xln gate trim mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m={wln/5} mult={wln/5}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xlg mid rel vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m={wlg/5} mult={wlg/5}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends tail_p

* NMOS switch gate: make pulls the gate high through the guard
.subckt tail_n in trim gate rel_b vdrv vss pm=16 nm=6 wln=120 wlp=240 wlg=320
xpp trim in vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.18 m={pm} mult={pm}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn trim in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={nm} mult={nm}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

xln gate trim vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m={wln/5} mult={wln/5}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp gate trim mid vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 m={wlp/5} mult={wlp/5}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xlg mid rel_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 m={wlg/5} mult={wlg/5}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends tail_n

* off-sense guard: a make is let through once every other switch gate is sensed off
.subckt off_guard g18 g14 g10p g10n g06 rel18 rel14 rel10 rel10_b rel06_b vdrv vss
* PMOS gates are off when high and feed the gates directly
xi10n off10n g10n vdrv vss sense_inv
xi06 off06 g06 vdrv vss sense_inv

xa18 n18 g14 g10p off10n off06 vdrv vss guard_nand4
xa14 n14 g18 g10p off10n off06 vdrv vss guard_nand4
xa10 n10 g18 g14 off06 vdrv vss guard_nand3
xa06 n06 g18 g14 g10p off10n vdrv vss guard_nand4

xb18 rel18 n18 vdrv vss guard_rise
xb14 rel14 n14 vdrv vss guard_rise
xb10 rel10 n10 vdrv vss guard_rise
xb06 rel06 n06 vdrv vss guard_rise
xc10 rel10_b rel10 vdrv vss guard_fall_big
xc06 rel06_b rel06 vdrv vss guard_fall
.ends off_guard

* strong pull-up trips near 1.2 V, so a falling NMOS gate is sensed early
.subckt sense_inv out in vdrv vss
xp out in vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense_inv

* strong stacks pull the trip point down, so a rising PMOS gate is sensed early
.subckt guard_nand3 y a b c vdrv vss
xpa y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb y b vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc y c vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc s2 c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends guard_nand3

.subckt guard_nand4 y a b c d vdrv vss
xpa y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb y b vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc y c vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpd y d vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc s2 c s3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd s3 d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends guard_nand4

* release edges are the fast ones; the guard closes slowly, long after its switch is off
.subckt guard_rise out in vdrv vss
xp out in vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends guard_rise

.subckt guard_fall out in vdrv vss
xp out in vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends guard_fall

* drives the 1000 um PMOS guard of the tg10 nfet tail
.subckt guard_fall_big out in vdrv vss
xp out in vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends guard_fall_big
