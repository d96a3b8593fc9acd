mode-ladder switching bench: both cells through all 12 transitions at 100 MS/s
* Cell a runs 0 1 2 3 0 2 0 3 1 3 2 1 0 and cell b 0 3 2 1 0 2 0 1 3 1 2 3 0 after two
* settling symbols. Rails: 0.2 ohm and 200 pF a pin, driver rail 0.1 ohm and 1 nF.

.include ../cells/switching_cell.spice
.include ../cells/mode_ladder.spice

* rails, each cell's pins after 0.2 ohm and 200 pF, current sensors at the pins
vdrvs rdrv 0 {vdd}
rdrv rdrv vdrv 0.1
cdrv vdrv 0 1n
v18s r18 0 {vdd}
v14s r14 0 {v14}
v10s r10 0 {v10}
v06s r06 0 {v06}
r18a r18 n18a 0.2
r14a r14 n14a 0.2
r10a r10 n10a 0.2
r06a r06 n06a 0.2
r18b r18 n18b 0.2
r14b r14 n14b 0.2
r10b r10 n10b 0.2
r06b r06 n06b 0.2
c18a n18a 0 200p
c14a n14a 0 200p
c10a n10a 0 200p
c06a n06a 0 200p
c18b n18b 0 200p
c14b n14b 0 200p
c10b n10b 0 200p
c06b n06b 0 200p
vi18a n18a v18_a 0
vi14a n14a v14_a 0
vi10a n10a v10_a 0
vi06a n06a v06_a 0
vi18b n18b v18_b 0
vi14b n14b v14_b 0
vi10b n10b v10_b 0
vi06b n06b v06_b 0

* Threshold replicas: one 5 um unit of each switch device, source on a rail, body as in
* the arrays, diode-connected at 1.5 uA (about 1 mA for a whole array). They sit ahead of
* the sensors, so their current is not counted.
xpa18 tpa18 tpa18 n18a vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpa14 tpa14 tpa14 n14a vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpa10 tpa10 tpa10 n10a vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xla10 tla10 tla10 n10a 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xla06 tla06 tla06 n06a 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xna06 tna06 tna06 n06a 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
ipa18 tpa18 0 1.5u
ipa14 tpa14 0 1.5u
ipa10 tpa10 0 1.5u
ila10 vdrv tla10 1.5u
ila06 vdrv tla06 1.5u
ina06 vdrv tna06 1.5u
xpb18 tpb18 tpb18 n18b vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb14 tpb14 tpb14 n14b vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb10 tpb10 tpb10 n10b vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlb10 tlb10 tlb10 n10b 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlb06 tlb06 tlb06 n06b 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb06 tnb06 tnb06 n06b 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
ipb18 tpb18 0 1.5u
ipb14 tpb14 0 1.5u
ipb10 tpb10 0 1.5u
ilb10 vdrv tlb10 1.5u
ilb06 vdrv tlb06 1.5u
inb06 vdrv tnb06 1.5u

* Starting guesses for the replica nodes and a 1 Tohm shunt on every node: without them
* the operating point can fail at the cold corners and fall back to a slow transient start.
.options rshunt=1e12
.nodeset v(tpa18)={vdd-0.75} v(tpa14)={v14-0.75} v(tpa10)={v10-0.75}
.nodeset v(tla10)={v10+0.5} v(tla06)={v06+0.5} v(tna06)={v06+0.7}
.nodeset v(tpb18)={vdd-0.75} v(tpb14)={v14-0.75} v(tpb10)={v10-0.75}
.nodeset v(tlb10)={v10+0.5} v(tlb06)={v06+0.5} v(tnb06)={v06+0.7}

* level words and clock through kit buffers on their own supply
vlog vlogic 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
va1 wa1 0 pwl(0 0 45n 0 45.1n 1 65n 1 65.1n 0 75n 0 75.1n 1 85n 1 85.1n 0 95n 0 95.1n 1
+ 105n 1 105.1n 0 115n 0 115.1n 1 135n 1 135.1n 0)
va0 wa0 0 pwl(0 0 35n 0 35.1n 1 45n 1 45.1n 0 55n 0 55.1n 1 65n 1 65.1n 0 95n 0 95.1n 1
+ 125n 1 125.1n 0 135n 0 135.1n 1 145n 1 145.1n 0)
vb1 wb1 0 pwl(0 0 35n 0 35.1n 1 55n 1 55.1n 0 75n 0 75.1n 1 85n 1 85.1n 0 105n 0 105.1n 1
+ 115n 1 115.1n 0 125n 0 125.1n 1 145n 1 145.1n 0)
vb0 wb0 0 pwl(0 0 35n 0 35.1n 1 45n 1 45.1n 0 55n 0 55.1n 1 65n 1 65.1n 0 95n 0 95.1n 1
+ 125n 1 125.1n 0 135n 0 135.1n 1 145n 1 145.1n 0)
ba1 sa1 0 v=v(wa1)*{vdd}
ba0 sa0 0 v=v(wa0)*{vdd}
bb1 sb1 0 v=v(wb1)*{vdd}
bb0 sb0 0 v=v(wb0)*{vdd}
xbclk clks 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
xba1 sa1 0 0 vlogic vlogic la1 sky130_fd_sc_hd__buf_2
xba0 sa0 0 0 vlogic vlogic la0 sky130_fd_sc_hd__buf_2
xbb1 sb1 0 0 vlogic vlogic lb1 sky130_fd_sc_hd__buf_2
xbb0 sb0 0 0 vlogic vlogic lb0 sky130_fd_sc_hd__buf_2

* static pins: enabled, normal mode, both codes mid-range
ven en 0 {vdd}
vtest test 0 0
vhi hi 0 {vdd}
vlo lo 0 0

xdut clk en test la1 la0 lb1 lb0 hi lo lo lo hi lo lo lo
+ lo lo lo lo lo lo lo lo lo lo cmp pa_a pa_b
+ v18_a v14_a v10_a v06_a v18_b v14_b v10_b v06_b vdrv 0 mode_ladder

* PA loads
rla pa_a 0 50
cla pa_a 0 5p
rlb pa_b 0 50
clb pa_b 0 5p

.tran 50p 161n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let a_w1 = v(la1)
let a_w0 = v(la0)
let b_w1 = v(lb1)
let b_w0 = v(lb0)
let r18 = v(r18)
let r14 = v(r14)
let r10 = v(r10)
let r06 = v(r06)
let a_i18 = i(vi18a)
let a_i14 = i(vi14a)
let a_i10 = i(vi10a)
let a_i06 = i(vi06a)
let b_i18 = i(vi18b)
let b_i14 = i(vi14b)
let b_i10 = i(vi10b)
let b_i06 = i(vi06b)
* switch gates and threshold replicas
let a_g18 = v(xdut.xa.xcore.g18)
let a_g14 = v(xdut.xa.xcore.g14)
let a_g10p = v(xdut.xa.xcore.g10p)
let a_g10n = v(xdut.xa.xcore.g10n)
let a_g06 = v(xdut.xa.xcore.g06)
let b_g18 = v(xdut.xb.xcore.g18)
let b_g14 = v(xdut.xb.xcore.g14)
let b_g10p = v(xdut.xb.xcore.g10p)
let b_g10n = v(xdut.xb.xcore.g10n)
let b_g06 = v(xdut.xb.xcore.g06)
let a_tp18 = v(tpa18)
let a_tp14 = v(tpa14)
let a_tp10 = v(tpa10)
let a_tl10 = v(tla10)
let a_tl06 = v(tla06)
let a_tn06 = v(tna06)
let b_tp18 = v(tpb18)
let b_tp14 = v(tpb14)
let b_tp10 = v(tpb10)
let b_tl10 = v(tlb10)
let b_tl06 = v(tlb06)
let b_tn06 = v(tnb06)
* guard releases rise on release, make nodes are turned to rise on make
let a_r18 = v(xdut.xa.xcore.rel18)
let a_r14 = v(xdut.xa.xcore.rel14)
let a_r10 = v(xdut.xa.xcore.rel10)
let a_r06 = v(xdut.xa.xcore.rel06)
let b_r18 = v(xdut.xb.xcore.rel18)
let b_r14 = v(xdut.xb.xcore.rel14)
let b_r10 = v(xdut.xb.xcore.rel10)
let b_r06 = v(xdut.xb.xcore.rel06)
let a_m18 = v(xdut.xa.xcore.tr18)
let a_m14 = v(xdut.xa.xcore.tr14)
let a_m10p = v(xdut.xa.xcore.tr10p)
let a_m10n = v(vdrv) - v(xdut.xa.xcore.tr10n)
let a_m06 = v(vdrv) - v(xdut.xa.xcore.tr06)
let b_m18 = v(xdut.xb.xcore.tr18)
let b_m14 = v(xdut.xb.xcore.tr14)
let b_m10p = v(xdut.xb.xcore.tr10p)
let b_m10n = v(vdrv) - v(xdut.xb.xcore.tr10n)
let b_m06 = v(vdrv) - v(xdut.xb.xcore.tr06)
wrdata switching.dat clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0 r18 r14 r10 r06
+ a_i18 a_i14 a_i10 a_i06 b_i18 b_i14 b_i10 b_i06
+ a_g18 a_g14 a_g10p a_g10n a_g06 b_g18 b_g14 b_g10p b_g10n b_g06
+ a_tp18 a_tp14 a_tp10 a_tl10 a_tl06 a_tn06 b_tp18 b_tp14 b_tp10 b_tl10 b_tl06 b_tn06
+ a_r18 a_r14 a_r10 a_r06 b_r18 b_r14 b_r10 b_r06
+ a_m18 a_m14 a_m10p a_m10n a_m06 b_m18 b_m14 b_m10p b_m10n b_m06
rusage time
.endc
.end
