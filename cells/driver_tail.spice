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
* The break pull-up is hvt. A PMOS switch turns off earlier in its gate swing at the
* slow corners, and the hvt device slows there by about as much, so the dead time after
* a PMOS break grows less from ff_hot to ss_cold.
xlp gate trim vdrv vdrv sky130_fd_pr__pfet_01v8_hvt w=5 l=0.18 m={wlp/5} mult={wlp/5}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xln gate trim mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m={wln/5} mult={wln/5}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xlg mid rel vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m={wlg/5} mult={wlg/5}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold the switch off while the guard holds its make, so the gate never floats
xlh gate rel vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clear the node between the make and guard devices while the switch is off. Left
* floating it leaks up between uses, and the next make then starts later.
xlc mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tail_p

* NMOS switch gate: the guard sits in the penultimate stage, under the NMOS that pulls
* the trim node low to make, so its device stays small
.subckt tail_n in trim gate rel vdrv vss pm=16 nm=6 wln=120 wlp=240 wlg=48 wpp=4
xpp trim in vdrv vdrv sky130_fd_pr__pfet_01v8 w={wpp} l=0.18 m={pm} mult={pm}
+ ad={0.29*wpp} as={0.29*wpp} pd={2*wpp+0.58} ps={2*wpp+0.58}
xpn trim in mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={nm} mult={nm}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg mid rel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={wlg/4} mult={wlg/4}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xph trim rel vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clear the node between the make and guard devices while the switch is off, as in the
* PMOS tail. The clamp turns off one inverter delay after the make device turns on, which
* lets a few fC past the guard.
xpip off in vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin off in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc mid off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xln gate trim vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m={wln/5} mult={wln/5}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp gate trim vdrv vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 m={wlp/5} mult={wlp/5}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends tail_n

* off-sense guard: a make is let through once every other switch is sensed off at the
* input of its penultimate stage. That input is high when a PMOS switch is off and low
* when an NMOS switch is off, so the NMOS inputs pass a sense inverter.
.subckt off_guard f18 f14 f10p f10n f06 rel18 rel14 rel10 rel06 vdrv vss
xs10 o10 f10n vdrv vss guard_rise p=28
xs06 o06 f06 vdrv vss guard_rise p=28

xa18 n18 f14 f10p o10 o06 vdrv vss guard_nand4
xa14 n14 o10 f10p o06 f18 vdrv vss guard_nand4
* The tg10 release is closest on 0->1, so the n06 sense sits next to the NAND output,
* where the stack below it is already discharged and the release has no history.
xa10 n10 o06 f14 f18 vdrv vss guard_nand3
xa06 n06 f18 f14 f10p o10 vdrv vss guard_nand4

xb18 rel18 n18 vdrv vss guard_rise p=40
xb14 rel14 n14 vdrv vss guard_rise p=56
xb10 rel10 n10 vdrv vss guard_rise p=72
xb06 rel06 n06 vdrv vss guard_rise p=6
.ends off_guard

* only the falling output is timed, so the stacks are far wider than the pull-ups; the
* NAND3 drives the largest release driver
.subckt guard_nand3 y a b c vdrv vss
xpa y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc y c vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc s2 c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends guard_nand3

.subckt guard_nand4 y a b c d vdrv vss
xpa y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc y c vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd y d vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=7 mult=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=7 mult=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc s2 c s3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=7 mult=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd s3 d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=7 mult=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends guard_nand4

* rising output timed: p units of 4 um PMOS over a 2 um NMOS
.subckt guard_rise out in vdrv vss p=1
xp out in vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.18 m={p} mult={p} ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends guard_rise
