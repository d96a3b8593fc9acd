* mode-ladder 4-bit trim bank, offset binary (code 8 is mid-range)
* The unit (side, switch width) scales with the penultimate stage, so one code is one LSB.
.subckt trim_bank node b3 b2 b1 b0 vss side=5.6 sw=6.2
xc0 node x0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=1 mult=1
xs0 x0 b0 vss vss sky130_fd_pr__nfet_01v8 w={sw} l=0.15 m=1 mult=1
+ ad={0.29*sw} as={0.29*sw} pd={2*sw+0.58} ps={2*sw+0.58}
xc1 node x1 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=2 mult=2
xs1 x1 b1 vss vss sky130_fd_pr__nfet_01v8 w={sw} l=0.15 m=2 mult=2
+ ad={0.29*sw} as={0.29*sw} pd={2*sw+0.58} ps={2*sw+0.58}
xc2 node x2 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=4 mult=4
xs2 x2 b2 vss vss sky130_fd_pr__nfet_01v8 w={sw} l=0.15 m=4 mult=4
+ ad={0.29*sw} as={0.29*sw} pd={2*sw+0.58} ps={2*sw+0.58}
xc3 node x3 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=8 mult=8
xs3 x3 b3 vss vss sky130_fd_pr__nfet_01v8 w={sw} l=0.15 m=8 mult=8
+ ad={0.29*sw} as={0.29*sw} pd={2*sw+0.58} ps={2*sw+0.58}
.ends trim_bank
