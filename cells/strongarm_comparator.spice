* strongarm comparator, pmos input, latched output

.subckt strongarm_comparator vdrv vss clk inp inn out enable

* clock nand with enable, drives the tail and the reset delay
xclock_p clk_b clk vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_pe clk_b enable vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_n clk_b clk clock_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_ne clock_s enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset release, delayed
* The resets let go about 200 ps after the tail turns on, set by the long
* pull-down. The input pair channel charge is then drawn through the resets,
* and xp and xn stay within 60 mV of vss instead of dipping to -0.8 V.
xdelay1_p reset_d clk_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay1_n reset_d clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_p reset reset_d vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2_n reset reset_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, off while clk is low
* Kept small, about 0.1 mA, so the input pair runs at a high gm/Id and the
* integration gain ahead of the latch stays near 10.
xtail tail clk_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 40 x 1 um per side from the kit's pfet Vt mismatch of 5.86 mV um, 1.3 mV sigma for the pair.
xin_p xp inp tail vdrv sky130_fd_pr__pfet_01v8 w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin_n xn inn tail vdrv sky130_fd_pr__pfet_01v8 w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* latch pmos
* Low Vt so the latch takes over while xp and xn are low and the input pair is
* still saturated. At 6 x 0.5 um the pair mismatch of 9 mV refers to the input
* as about 0.9 mV.
xlatch_pp op on xp vdrv sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch_pn on op xn vdrv sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch nmos
* 2 x 0.3 um is enough, because they switch after a gain of about 20.
xlatch_np op on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_nn on op vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to vss, small because they only hold nodes
xreset_op op reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_on on reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_xp xp reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_xn xn reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters, minimum size, equal load on op and on
xbuffer_on_p set_b on vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_on_n set_b on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_op_p reset_b op vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_op_n reset_b op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nand set-reset latch, holds out while op and on are reset
* The on side wins when inp is above inn, and that sets out. A low enable holds the
* comparator in reset, so set_b stays high, and forces out_b high, which clears out.
xhold_p1 out set_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_p2 out out_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_n1 out set_b hold_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_n2 hold_s out_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_p3 out_b reset_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_p4 out_b out vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_p5 out_b enable vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_n3 out_b reset_b hold_r vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_n4 hold_r out hold_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_n5 hold_e enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends strongarm_comparator
