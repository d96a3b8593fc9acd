* mode-ladder phase detector: test toggle, reference leg and the detector back end
* The reference leg copies a cell's drive path, so this block takes the cells' own subcircuits.
.include level_decoder.spice
.include driver_front.spice
.include driver_tail.spice
.include trim_bank.spice

.subckt phase_detector clk test sel strobe c7 c6 c5 c4 c3 c2 c1 c0 pa_a pa_b toggle cmp vdrv vss
xtoggle clk test toggle vdrv vss test_toggle
xref clk test toggle c7 c6 c5 c4 c3 c2 c1 c0 tap_ref vdrv vss reference_leg
xcore vdrv vss test sel strobe pa_a pa_b tap_ref cmp detector_core
.ends phase_detector

* slicer, ratioed against a load that is on in test mode only
* The load pmos is held fully on, so both edges are fast at every corner, and the trip
* follows the middle of the PA swing: 1.24 V at tt, 1.13 V at ss_cold and 1.35 V at
* ff_hot. A low test opens the stack and turns the load off, and the output is held at
* vdrv with no current from the PA levels.
.subckt detector_slicer a test test_b y vdrv vss
xload y test_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhold y test vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin y a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtest mid test vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends detector_slicer

* transmission gate
.subckt detector_pass a y on on_b vdrv vss
xn a on y vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp a on_b y vdrv sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends detector_pass

* gated nand3, for the reference tap and the comparator clock
.subckt detector_nand3 a b c y vdrv vss
xpa y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb y b vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc y c vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends detector_nand3



* nand2 with split stacks, same delay from a and b
* Each input sits next to the output in one half stack and next to vss in the
* other. Halves of 1.5 um against a 3 um pmos give equal rise and fall.
.subckt detector_nand2_matched a b y vdrv vss
xpa y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb y b vdrv vdrv sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xna1 y a mid1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb1 mid1 b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb2 y b mid2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna2 mid2 a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends detector_nand2_matched

* reference buffer, scale times 4 um of pmos
.subckt detector_buffer a y vdrv vss scale=1
xp y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 m={scale} mult={scale}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m={scale} mult={scale}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends detector_buffer

* control nor2, small because its inputs are static
.subckt detector_nor2 a b y vdrv vss
xpa y a mid vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb mid b vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends detector_nor2

* control inverter, small because its inputs are static
.subckt detector_inverter a y vdrv vss
xp y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector_inverter

* transmission gate xor, symmetric in a and b
* Each input is split into a true and a complement copy, each from its own
* output inverter. The true copy is inverted twice, the complement copy passes an
* always-on pass gate and one inverter, so the two switch together. A plain xor that inverts its own inputs waits one
* inverter delay on one edge type, which at 72 ps turns every second pulse
* into a runt and loses its area.
.subckt detector_xor a b y vdrv vss

* a, both polarities
* The first inverter and the pass gate drive one gate each and are sized for the
* same delay at tt. The 8 um output inverters drive the pass gates below.
xa_first_p a_first a vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa_first_n a_first a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa_pass_n a_pass vdrv a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa_pass_p a_pass vss a vdrv sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa_true_p a_true a_first vdrv vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa_true_n a_true a_first vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa_inv_p a_inv a_pass vdrv vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa_inv_n a_inv a_pass vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* b, both polarities
xb_first_p b_first b vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb_first_n b_first b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb_pass_n b_pass vdrv b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb_pass_p b_pass vss b vdrv sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb_true_p b_true b_first vdrv vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb_true_n b_true b_first vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb_inv_p b_inv b_pass vdrv vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb_inv_n b_inv b_pass vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output pass gates, b steered by a and a steered by b
* The drivers above are pmos heavy (8 to 1.5) and so are these gates (3 to 0.5).
* That evens out the slower pmos turn-on, and the pulse area at 72 ps lands on
* vdrv times the delay at tt.
xpass_b_n y a_inv b_true vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass_b_p y a_true b_true vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpass_binv_n y a_true b_inv vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass_binv_p y a_inv b_inv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpass_a_n y b_inv a_true vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass_a_p y b_true a_true vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpass_ainv_n y b_true a_inv vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass_ainv_p y b_inv a_inv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends detector_xor

.subckt detector_core vdrv vss test sel strobe pa_a pa_b tap_ref cmp

* mode decode
xtest_inv test test_b vdrv vss detector_inverter
xsel_inv sel sel_b vdrv vss detector_inverter

* cell select ahead of one slicer
* Both cells pass the same slicer, so its trip mismatch, several mV against a PA fall
* of about 3 mV/ps, cannot set them apart. Only the two transmission gates differ.
xon_a sel test_b on_a vdrv vss detector_nor2
xon_b sel_b test_b on_b vdrv vss detector_nor2
xon_a_inv on_a on_a_b vdrv vss detector_inverter
xon_b_inv on_b on_b_b vdrv vss detector_inverter
xpass_a pa_a selected on_a on_a_b vdrv vss detector_pass
xpass_b pa_b selected on_b on_b_b vdrv vss detector_pass
xslice selected test test_b sliced vdrv vss detector_slicer
xpick sliced picked vdrv vss detector_buffer scale=1

* reference tap
xgate_ref tap_ref test vdrv gate_ref vdrv vss detector_nand3
xref gate_ref vdrv reference vdrv vss detector_nand2_matched

* wire load, routes to the xor
cw_picked picked vss 2f
cw_reference reference vss 2f

xxor picked reference xor_out vdrv vss detector_xor

* filter, 500 kOhm and 2 pF for tau = 1 us
* Ten minimum-width res_high_po legs of 50 kOhm (49.29 um at tt), as laid out.
* One lumped 500 kOhm device would hang all of its 17 fF poly capacitance on the
* xor output, and the 72 ps pulses would never reach full swing.
xfilter1 xor_out filter_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xfilter2 filter_1 filter_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xfilter3 filter_2 filter_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xfilter4 filter_3 filter_4 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xfilter5 filter_4 filter_5 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xfilter6 filter_5 filter_6 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xfilter7 filter_6 filter_7 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xfilter8 filter_7 filter_8 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xfilter9 filter_8 filter_9 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xfilter10 filter_9 filtered vss sky130_fd_pr__res_high_po w=0.35 l=49.29
* 31.5 um square for 2.0 pF
xfilter_c filtered vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cw_filtered filtered vss 5f

* threshold divider, on in test mode only
* Two 150 kOhm units in series over 22 in parallel give 1/45 = 0.0222 of vdrv at about
* 6 uA. Both sides use the same unit, so the ratio holds over corners and the head
* resistance cancels. The 4 um switch adds about 0.3 % to the top. The XOR reads close
* to the ideal pulse area, so the lock is at about 444 ps of reference minus sliced PA
* delay, rise and fall added. A centre unit moves that sum by 6 ps at ss_cold and under
* 2 ps at ff_cold, so the lock centre is near 60 at ss_cold, 110 at tt and 210 at
* ff_cold; a lock at 690 ps put ff_cold past 255.
xdivider_switch divider_top test_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivider_top1 divider_top divider_1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xdivider_top2 divider_1 divider_out vss sky130_fd_pr__res_high_po w=0.35 l=150
xdivider_bottom divider_out vss vss sky130_fd_pr__res_high_po w=0.35 l=150 m=22 mult=22

* threshold filter, a copy of the cell filter
xthreshold1 divider_out threshold_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xthreshold2 threshold_1 threshold_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xthreshold3 threshold_2 threshold_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xthreshold4 threshold_3 threshold_4 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xthreshold5 threshold_4 threshold_5 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xthreshold6 threshold_5 threshold_6 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xthreshold7 threshold_6 threshold_7 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xthreshold8 threshold_7 threshold_8 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xthreshold9 threshold_8 threshold_9 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xthreshold10 threshold_9 threshold vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xthreshold_c threshold vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cw_threshold threshold vss 5f

* comparator clock, strobe and test
xclock_nand strobe test vdrv clock_b vdrv vss detector_nand3
xclock_inv clock_b clock vdrv vss detector_inverter

xcomparator vdrv vss clock filtered threshold cmp test strongarm_comparator

.ends detector_core

* reference leg: a cell's drive path from its clock branch to the PA edges, then a slow stage
.subckt reference_leg clk test toggle c7 c6 c5 c4 c3 c2 c1 c0 late vdrv vss
* the cell's own decoder and front, held in test mode
xdec clk test test toggle toggle toggle on_b18 on_b14 on_b10 on10 on06 vdrv vss level_decoder
xfront on_b18 on_b14 on_b10 on10 on06 f18 f14 f10p f10n f06 vdrv vss driver_front

* p18 and n06 tails with their guards released, into copies of the gate charge
xtail18 f18 trim18 gate18 vdrv vdrv vss tail_p pm=40 nm=14 wlp=500 wln=260 wlg=360
xtail06 f06 trim06 gate06 vdrv vdrv vss tail_n pm=9 nm=2 wln=35 wlp=100 wlg=24 wpp=2
xload18 gate18 vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37 m=1 mult=1
xload06 gate06 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m=1 mult=1
* wiring of the drawn core's g18 and g06, from its extraction
cw18 gate18 vss 584f
cw06 gate06 vss 133f

* the cell's banks at their mid code
xbank18 trim18 vdrv vss vss vss vss vdrv vdrv vdrv vdrv vss trim_bank side=7.14 wn=9.93 wp=6.16
xbank06 trim06 vdrv vss vss vss vss vdrv vdrv vdrv vdrv vss trim_bank side=2.08 wn=0.62 wp=1.14

* wiring of the drawn core's tr18 and tr06
cwtrim18 trim18 vss 268f
cwtrim06 trim06 vss 109f

* small copy of the output stage, at the PA's ratio of switch width to load, so the
* replica rises on the p18 make and falls on the n06 make like the PA pin
xreplica_p replica gate18 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=4 mult=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_n replica gate06 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 mult=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
cwreplica replica vss 5f
xtest_inv test test_b vdrv vss detector_inverter
xslice replica test test_b sliced vdrv vss detector_slicer
xbuffer1 sliced buffered_b vdrv vss detector_buffer scale=1
xbuffer2 buffered_b buffered vdrv vss detector_buffer scale=4

* slow stage: the penultimate inverter of a first-cut p18 tail, so the centre units
* keep their quarter-LSB steps, with the centre bank
xslow_p late buffered vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=16 mult=16
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xslow_n late buffered vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=5 mult=5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcentre late c7 c6 c5 c4 c3 c2 c1 c0 vss centre_bank
.ends reference_leg

* 8-bit centre bank in quarter units of the cell's trim LSB
.subckt centre_bank node c7 c6 c5 c4 c3 c2 c1 c0 vss
xq0 node x0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=1 mult=1
xs0 x0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 ad=0.45 as=0.45 pd=4.28 ps=4.28
xq1 node x1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=2 mult=2
xs1 x1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 m=2 mult=2 ad=0.45 as=0.45 pd=4.28 ps=4.28
xu2 node x2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=1 mult=1
xs2 x2 c2 vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 ad=1.8 as=1.8 pd=12.98 ps=12.98
xu3 node x3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=2 mult=2
xs3 x3 c3 vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 m=2 mult=2 ad=1.8 as=1.8 pd=12.98 ps=12.98
xu4 node x4 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=4 mult=4
xs4 x4 c4 vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 m=4 mult=4 ad=1.8 as=1.8 pd=12.98 ps=12.98
xu5 node x5 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=8 mult=8
xs5 x5 c5 vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 m=8 mult=8 ad=1.8 as=1.8 pd=12.98 ps=12.98
xu6 node x6 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=16 mult=16
xs6 x6 c6 vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 m=16 mult=16 ad=1.8 as=1.8 pd=12.98 ps=12.98
xu7 node x7 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=32 mult=32
xs7 x7 c7 vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 m=32 mult=32 ad=1.8 as=1.8 pd=12.98 ps=12.98
cwnode node vss 20f
.ends centre_bank

* test toggle: flips on every clock edge in test mode, held low otherwise
.subckt test_toggle clk test toggle vdrv vss
xck1 ck_b clk vdrv vss dec_inv
xck2 ck ck_b vdrv vss dec_inv
xn d_b test q_b vdrv vss tog_nand2
xi d d_b vdrv vss dec_inv
xr d ck ck_b toggle q_b vdrv vss level_flop
.ends test_toggle

.subckt tog_nand2 y a b vdrv vss
xpa y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb s1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tog_nand2
