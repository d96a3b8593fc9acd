* phase detector back end for the trim search

* nand2, input a next to the output
* Small on purpose, about 2 fF on input a, because the tap gates load the trim nodes.
.subckt detector_nand2 a b y vdrv vss
xpa y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends detector_nand2

* nand2 with split stacks, same delay from a and b
* Each input sits next to the output in one half stack and next to vss in the other.
.subckt detector_nand2_matched a b y vdrv vss
xpa y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna1 y a mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1 mid1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 y b mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna2 mid2 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector_nand2_matched

.subckt detector_inverter a y vdrv vss
xp y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector_inverter

* static cmos xor, symmetric in a and b
* Every stack is split in two halves with the order swapped, so swapping a and b
* maps the circuit onto itself. Sized to drive the filter resistor with edges
* well under the 72 ps pulse.
.subckt detector_xor a b y vdrv vss
xia a a_b vdrv vss detector_inverter
xib b b_b vdrv vss detector_inverter

* pull-down, a equal to b
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 y b n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 n2 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 y a_b n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 n3 b_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7 y b_b n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8 n4 a_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up, a differs from b
xp1 y a p1 vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 p1 b_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 y b_b p2 vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 p2 a vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5 y b p3 vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6 p3 a_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7 y a_b p4 vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8 p4 b vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends detector_xor

.subckt phase_detector vdrv vss test sel strobe tap_a tap_b tap_ref cmp

* mode decode
xtest_inv test test_b vdrv vss detector_inverter
xsel_inv sel sel_b vdrv vss detector_inverter

* tap gates, identical
xgate_a tap_a test gate_a vdrv vss detector_nand2
xgate_b tap_b test gate_b vdrv vss detector_nand2
xgate_ref tap_ref test gate_ref vdrv vss detector_nand2

* cell selector, sel low picks cell a
xmux_a gate_a sel_b mux_a vdrv vss detector_nand2
xmux_b gate_b sel mux_b vdrv vss detector_nand2
xmux_out mux_a mux_b picked vdrv vss detector_nand2_matched

* reference copy of the selector
* The unused input is tied off. Its select is tied to the a side, so the
* reference sees the same two gates and the same loads as a selected cell.
xref_a gate_ref vdrv ref_a vdrv vss detector_nand2
xref_b vss vss ref_b vdrv vss detector_nand2
xref_out ref_a ref_b reference vdrv vss detector_nand2_matched

* wire load, routes to the xor
cw_picked picked vss 2f
cw_reference reference vss 2f

xxor picked reference xor_out vdrv vss detector_xor

* filter, 500 kOhm and 2 pF for tau = 1 us
* Minimum width res_high_po, 501.6 um long for 500 kOhm at tt. The mim cap is 31.5 um square.
xfilter_r xor_out filtered vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xfilter_c filtered vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cw_filtered filtered vss 5f

* threshold divider, on in test mode only
* 6 units in series over 23 units in parallel gives 1/139 = 0.00719 of vdrv, about 2 uA.
* Same unit on both sides, so the ratio holds across corners and the head
* resistance cancels.
xdivider_switch divider_top test_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivider_top1 divider_top divider_1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xdivider_top2 divider_1 divider_2 vss sky130_fd_pr__res_high_po w=0.35 l=150
xdivider_top3 divider_2 divider_3 vss sky130_fd_pr__res_high_po w=0.35 l=150
xdivider_top4 divider_3 divider_4 vss sky130_fd_pr__res_high_po w=0.35 l=150
xdivider_top5 divider_4 divider_5 vss sky130_fd_pr__res_high_po w=0.35 l=150
xdivider_top6 divider_5 divider_out vss sky130_fd_pr__res_high_po w=0.35 l=150
xdivider_bottom divider_out vss vss sky130_fd_pr__res_high_po w=0.35 l=150 m=23 mult=23

* threshold filter, a copy of the cell filter
xthreshold_r divider_out threshold vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xthreshold_c threshold vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cw_threshold threshold vss 5f

* comparator clock, strobe and test
xclock_nand strobe test clock_b vdrv vss detector_nand2
xclock_inv clock_b clock vdrv vss detector_inverter

xcomparator vdrv vss clock filtered threshold cmp strongarm_comparator

.ends phase_detector
