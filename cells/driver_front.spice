* mode-ladder driver front: the first stages of the five gate drivers
.subckt driver_front on_b18 on_b14 on_b10 on_b06 f18 f14 f10p f10n f06 vdrv vss
xf18 on_b18 f18 vdrv vss front_p
xf14 on_b14 f14 vdrv vss front_p
xf10p on_b10 f10p vdrv vss front_p
xf10n on_b10 f10n vdrv vss front_n
xf06 on_b06 f06 vdrv vss front_n
.ends driver_front

* PMOS switch: the make edge rises at s1, so its pull-up is the slow side
.subckt front_p in out vdrv vss
* slow make: long pull-up sets the make lag behind the break
xs1p s1 in vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n s1 in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2p out s1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n out s1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
cws1 s1 vss 3f
cwout out vss 8f
.ends front_p

* NMOS switch: one more inversion, and the make edge falls at s1
.subckt front_n in out vdrv vss
xs0p s0 in vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0n s0 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* slow make: long pull-down sets the make lag behind the break
xs1p s1 s0 vdrv vdrv sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1n s1 s0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p out s1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n out s1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
cws0 s0 vss 2f
cws1 s1 vss 3f
cwout out vss 8f
.ends front_n
