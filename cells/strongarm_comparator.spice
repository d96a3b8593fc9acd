* strongarm comparator, pmos input, latched output

.subckt strongarm_comparator vdrv vss clk inp inn out

* clock inverter
xck_p clkb clk vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset release, delayed
* The resets let go about 100 ps after the tail turns on. The input pair channel
* charge is then drawn through the resets, and xp and xn do not dip below vss.
xdl1_p rstd clkb vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl1_n rstd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2_p rst rstd vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl2_n rst rstd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, off while clk is low
* Kept small, about 0.1 mA, so the input pair runs at a high gm/Id and the
* integration gain ahead of the latch stays near 10.
xtail tail clkb vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* Area 40 x 1 um per side from the kit's pfet Vt mismatch of 5.86 mV um, 1.3 mV sigma for the pair.
xin_p xp inp tail vdrv sky130_fd_pr__pfet_01v8 w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin_n xn inn tail vdrv sky130_fd_pr__pfet_01v8 w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cross-coupled pairs
* Low-Vt pmos so the latch takes over while xp and xn are low and the input pair is
* still saturated. Sized 6 x 0.5 um, its 9 mV pair mismatch refers to the input as about 0.9 mV.
xlp_p op on xp vdrv sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlp_n on op xn vdrv sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xln_p op on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln_n on op vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to vss
xrs_op op rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs_on on rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs_xp xp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs_xn xn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers, equal load on both sides
xbp_p setb on vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp_n setb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn_p resetb op vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn_n resetb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nand set-reset latch
* The inn side wins when inp is above inn, so it sets out.
xsr_p1 out setb vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_p2 out outb vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_n1 out setb sr_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_n2 sr_s outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_p3 outb resetb vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_p4 outb out vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_n3 outb resetb sr_r vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_n4 sr_r out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends strongarm_comparator
