* mode-ladder 4-bit trim bank, offset binary (code 8 is mid-range)
* Each unit is a transmission gate from the node to a MIM capacitor whose bottom plate is
* on vss. An off unit holds its capacitor away from the node, so it loads the node with the
* gate's own junction and overlap only, and that load does not depend on past codes.
.subckt trim_bank node b3 b2 b1 b0 b3_b b2_b b1_b b0_b vdrv vss side=5.6 wn=2 wp=3
xn0 node b0 x0 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=1 mult=1
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp0 node b0_b x0 vdrv sky130_fd_pr__pfet_01v8 w={wp} l=0.18 m=1 mult=1
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xc0 x0 vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=1 mult=1

xn1 node b1 x1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=2 mult=2
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 node b1_b x1 vdrv sky130_fd_pr__pfet_01v8 w={wp} l=0.18 m=2 mult=2
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xc1 x1 vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=2 mult=2

xn2 node b2 x2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=4 mult=4
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp2 node b2_b x2 vdrv sky130_fd_pr__pfet_01v8 w={wp} l=0.18 m=4 mult=4
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xc2 x2 vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=4 mult=4

xn3 node b3 x3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=8 mult=8
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp3 node b3_b x3 vdrv sky130_fd_pr__pfet_01v8 w={wp} l=0.18 m=8 mult=8
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xc3 x3 vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=8 mult=8
.ends trim_bank

* code complement, one for every bank of a cell
.subckt bank_invert y a vdrv vss
xp y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bank_invert
