* mode-ladder level decoder: level register, test toggle input, one-hot enables
.subckt level_decoder clk en test toggle w1 w0 on_b18 on_b14 on_b10 on10 on06 vdrv vss

* clock branch of this cell
xck1 ck_b clk vdrv vss dec_buf
xck2 ck ck_b vdrv vss dec_buf

* test mode loads the shared toggle into both bits, so the trim sees this register
xt1 test_b test vdrv vss dec_inv
xm1 d1 w1 toggle test test_b vdrv vss dec_mux
xm0 d0 w0 toggle test test_b vdrv vss dec_mux

* level register, masters brought out
xr1 d1 ck ck_b n1 n1_b q1 q1_b vdrv vss level_register
xr0 d0 ck ck_b n0 n0_b q0 q0_b vdrv vss level_register

* next level from the masters, held level from the slaves, active low
xx18 x18 n1 n0 vdrv vss dec_select
xx14 x14 n1 n0_b vdrv vss dec_select
xx10 x10 n1_b n0 vdrv vss dec_select
xx06 x06 n1_b n0_b vdrv vss dec_select
xz18 z18 x18 vdrv vss dec_repeat
xz14 z14 x14 vdrv vss dec_repeat
xz10 z10 x10 vdrv vss dec_repeat
xz06 z06 x06 vdrv vss dec_repeat
xy18 y18 q1 q0 vdrv vss dec_select
xy14 y14 q1 q0_b vdrv vss dec_select
xy10 y10 q1_b q0 vdrv vss dec_select
xy06 y06 q1_b q0_b vdrv vss dec_select

* The clock picks the next level while high and the held level while low. Each select
* then moves on the clock edge alone, driven by a buffer and not by a NAND whose
* strength depends on how many bits changed, and the register always holds one valid
* level. Both decodes are settled at the edges: the slaves follow well
* after the rising edge and the masters well after the falling one.
xp18 z18 y18 ck ck_b s18 vdrv vss dec_pick
xp14 z14 y14 ck ck_b s14 vdrv vss dec_pick
xp10 z10 y10 ck ck_b s10 vdrv vss dec_pick
xp06 z06 y06 ck ck_b s06 vdrv vss dec_pick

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

.subckt dec_repeat y a vdrv vss
xi1 m a vdrv vss dec_inv
* The output drives the make edge into the pick gates, so its NMOS is three times the
* usual width to cut its mismatch. The PMOS is kept near the old strength, which keeps
* the break edge where the interlock was timed.
xp y m vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn y m vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dec_repeat

* y = !(ck ? a : b)
.subckt dec_pick a b ck ck_b y vdrv vss
xan m ck a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap m ck_b a vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn m ck_b b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp m ck b vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo y m vdrv vss dec_buf
.ends dec_pick

.subckt dec_enable y a vdrv vss
xp y a vdrv vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.18 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb s1 b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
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

* level_flop with its master brought out (m = d, m_b = !d while ck is low)
.subckt level_register d ck ck_b m m_b q q_b vdrv vss
* master, open while ck is low
xt1n a ck_b d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1p a ck d vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1 m_b a vdrv vss dec_buf
xi2 c m_b vdrv vss flop_keep
xi5 m m_b vdrv vss dec_buf
xt2n a ck c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2p a ck_b c vdrv sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58

* slave, open while ck is high
xt3n e ck m_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3p e ck_b m_b vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5n f ck m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5p f ck_b m vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3 f e vdrv vss flop_keep
xi4 e f vdrv vss flop_keep

* two-stage outputs, strong enough that their unequal fanouts barely move q against q_b
xo1 qx f vdrv vss dec_buf
xo2 q qx vdrv vss dec_drive
xo3 qx_b e vdrv vss dec_buf
xo4 q_b qx_b vdrv vss dec_drive
cwq q vss 3f
cwqb q_b vss 3f
.ends level_register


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
