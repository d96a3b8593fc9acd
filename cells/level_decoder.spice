* mode-ladder level decoder: level register, test toggle input, one-hot enables
.subckt level_decoder clk en test toggle w1 w0 on_b18 on_b14 on_b10 on10 on06 vdrv vss

* clock branch of this cell, for four flops
xck1 ck_b clk vdrv vss dec_buf
xck2 ck ck_b vdrv vss dec_buf

* test mode loads the shared toggle into both bits, so the trim sees this register
xt1 test_b test vdrv vss dec_inv
xm1 d1 w1 toggle test test_b vdrv vss dec_mux
xm0 d0 w0 toggle test test_b vdrv vss dec_mux
xd1 d1_b d1 vdrv vss dec_inv
xd0 d0_b d0 vdrv vss dec_inv

* The level is decoded ahead of the register, which holds it one-hot. Every change of
* level then moves exactly one flop up and one down, whichever bits changed, and no
* enable gate has a stack whose inner node remembers the levels before.
xz18 z18 d1 d0 vdrv vss dec_select
xz14 z14 d1 d0_b vdrv vss dec_select
xz10 z10 d1_b d0 vdrv vss dec_select
xz06 z06 d1_b d0_b vdrv vss dec_select
xr18 z18 ck ck_b x18 s18 vdrv vss select_flop
xr14 z14 ck ck_b x14 s14 vdrv vss select_flop
xr10 z10 ck ck_b x10 s10 vdrv vss select_flop
xr06 z06 ck ck_b x06 s06 vdrv vss select_flop

* en low forces every enable off at once. The select input sits next to the output and
* en next to vss, so the inner node is always low. The NMOS drivers take their enable
* through an inverter.
xn18 on_b18 s18 en vdrv vss dec_nand2
xn14 on_b14 s14 en vdrv vss dec_nand2
xn10 on_b10 s10 en vdrv vss dec_nand2
xn06 on_b06 s06 en vdrv vss dec_nand2
xi10 on10 on_b10 vdrv vss dec_enable
xi06 on06 on_b06 vdrv vss dec_enable
.ends level_decoder

.subckt dec_enable y a vdrv vss
xp y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends dec_enable

.subckt dec_inv y a vdrv vss
xp y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dec_inv

* y = sel ? b : a, transmission gates then a restoring pair
.subckt dec_mux y a b sel sel_b vdrv vss
xap m sel a vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan m sel_b a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp m sel_b b vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn m sel b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1 m_b m vdrv vss dec_inv
xi2 y m_b vdrv vss dec_inv
.ends dec_mux

* a next to the output
.subckt dec_nand2 y a b vdrv vss
xpa y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb y b vdrv vdrv sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb s1 b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dec_nand2

.subckt dec_select y a b vdrv vss
xpa y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb s1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dec_select

* positive-edge master-slave flop
* Both slave nodes load through their own transmission gate and hold each other through
* a pair of weak keepers, so q and q_b switch together and every decoder output sees the
* same clock-to-q.
.subckt level_flop d ck ck_b q q_b vdrv vss
* master, open while ck is low
xt1n a ck_b d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1p a ck d vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1 b a vdrv vss dec_buf
xi2 c b vdrv vss flop_keep
xi5 h b vdrv vss dec_buf
xt2n a ck c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2p a ck_b c vdrv sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58

* slave, open while ck is high
xt3n e ck b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3p e ck_b b vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5n f ck h vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5p f ck_b h vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3 f e vdrv vss flop_keep
xi4 e f vdrv vss flop_keep

* two-stage outputs, strong enough that their unequal fanouts barely move q against q_b
xo1 qx f vdrv vss dec_buf
xo2 q qx vdrv vss dec_drive
xo3 qx_b e vdrv vss dec_buf
xo4 q_b qx_b vdrv vss dec_drive
cwq q vss 3f
cwqb q_b vss 3f
.ends level_flop

* level_flop with a weak pull-down on its select node, so a register that powers up
* with no clock tends to select no level; the guard holds every switch off in any state
* with more than one selected
.subckt select_flop d ck ck_b q q_b vdrv vss
* master, open while ck is low
xt1n a ck_b d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1p a ck d vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1 b a vdrv vss dec_buf
xi2 c b vdrv vss flop_keep
xi5 h b vdrv vss dec_buf
xt2n a ck c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2p a ck_b c vdrv sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58

* slave, open while ck is high
xt3n e ck b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3p e ck_b b vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5n f ck h vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5p f ck_b h vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3 f e vdrv vss flop_keep
xi4 e f vdrv vss flop_keep

* two-stage outputs, strong enough that their unequal fanouts barely move q against q_b
xo1 qx f vdrv vss dec_buf
xo2 q qx vdrv vss dec_drive
xo3 qx_b e vdrv vss dec_buf
xo4 q_b qx_b vdrv vss dec_drive
cwq q vss 3f
cwqb q_b vss 3f
xleak e vdrv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends select_flop

.subckt dec_buf y a vdrv vss
xp y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dec_buf

.subckt dec_drive y a vdrv vss
xp y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=6 l=0.18 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dec_drive

.subckt flop_keep y a vdrv vss
xp y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends flop_keep
