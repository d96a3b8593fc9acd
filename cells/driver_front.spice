* mode-ladder driver front: the first two stages of the five gate drivers
* s2 is scaled with the penultimate stage it drives, at a fanout near 4.
.subckt driver_front on_b18 on_b14 on_b10 on10 on06 f18 f14 f10p f10n f06 vdrv vss
xf18 on_b18 f18 vdrv vss front_pl s2p=16 s2n=12 strong=14 weak=31 lweak=0.5 switch=16
xf14 on_b14 f14 vdrv vss front_p s2p=16 s2n=12 strong=4 weak=6.4 lweak=0.15
xf10p on_b10 f10p vdrv vss front_p s2p=10 s2n=4 strong=4 weak=10 lweak=0.15
xf10n on10 f10n vdrv vss front_n s2p=30 s2n=20 strong=40 weak=28 lweak=0.15
xf06 on06 f06 vdrv vss front_n s2p=6 s2n=6 strong=8 weak=8 lweak=0.15
.ends driver_front

* PMOS switch: on_b falls to make, so the make edge rises at s1
.subckt front_p in out vdrv vss s2p=4 s2n=2 strong=3 weak=1 lweak=0.15
* weak pull-up makes the make edge lag the break by the guard's sense time
xs1p s1 in vdrv vdrv sky130_fd_pr__pfet_01v8 w={weak} l={lweak}
+ ad={0.29*weak} as={0.29*weak} pd={2*weak+0.58} ps={2*weak+0.58}
xs1n s1 in vss vss sky130_fd_pr__nfet_01v8 w={strong} l=0.15
+ ad={0.29*strong} as={0.29*strong} pd={2*strong+0.58} ps={2*strong+0.58}
xs2p out s1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.18 m={s2p} mult={s2p}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n out s1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={s2n} mult={s2n}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
cws1 s1 vss 3f
cwout out vss 8f
.ends front_p

* PMOS switch with a long make lag. The lag device sits with its gate on vss behind a
* switch, so its area sets the current with little mismatch and does not load the input.
.subckt front_pl in out vdrv vss s2p=4 s2n=2 strong=3 weak=1 lweak=0.5 switch=4
xs1c lag vss vdrv vdrv sky130_fd_pr__pfet_01v8 w={weak} l={lweak}
+ ad={0.29*weak} as={0.29*weak} pd={2*weak+0.58} ps={2*weak+0.58}
xs1p s1 in lag vdrv sky130_fd_pr__pfet_01v8 w={switch} l=0.18
+ ad={0.29*switch} as={0.29*switch} pd={2*switch+0.58} ps={2*switch+0.58}
xs1n s1 in vss vss sky130_fd_pr__nfet_01v8 w={strong} l=0.15
+ ad={0.29*strong} as={0.29*strong} pd={2*strong+0.58} ps={2*strong+0.58}
xs2p out s1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.18 m={s2p} mult={s2p}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n out s1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={s2n} mult={s2n}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
cws1 s1 vss 3f
cwout out vss 8f
.ends front_pl

* NMOS switch: on rises to make, so the make edge falls at s1
.subckt front_n in out vdrv vss s2p=4 s2n=2 strong=6 weak=1 lweak=0.15
* weak pull-down makes the make edge lag the break by the guard's sense time
xs1p s1 in vdrv vdrv sky130_fd_pr__pfet_01v8 w={strong} l=0.18
+ ad={0.29*strong} as={0.29*strong} pd={2*strong+0.58} ps={2*strong+0.58}
xs1n s1 in vss vss sky130_fd_pr__nfet_01v8 w={weak} l={lweak}
+ ad={0.29*weak} as={0.29*weak} pd={2*weak+0.58} ps={2*weak+0.58}
xs2p out s1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.18 m={s2p} mult={s2p}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n out s1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={s2n} mult={s2n}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
cws1 s1 vss 3f
cwout out vss 8f
.ends front_n
