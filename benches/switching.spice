mode-ladder switching bench: both cells through all 12 transitions at 100 MS/s
* Cell a runs 0 1 2 3 0 2 0 3 1 3 2 1 0 and cell b 0 3 2 1 0 2 0 1 3 1 2 3 0 after two
* settling symbols. Rails: 0.2 ohm and 200 pF a pin, driver rail 0.1 ohm and 1 nF.

.include ../cells/switching_cell.spice
.include ../cells/mode_ladder.spice

* rails
vdrvs rdrv 0 {vdd}
rdrv rdrv vdrv 0.1
cdrv vdrv 0 1n
v18s r18 0 {vdd}
v14s r14 0 {v14}
v10s r10 0 {v10}
v06s r06 0 {v06}
vi18a r18 n18a 0
vi14a r14 n14a 0
vi10a r10 n10a 0
vi06a r06 n06a 0
vi18b r18 n18b 0
vi14b r14 n14b 0
vi10b r10 n10b 0
vi06b r06 n06b 0
r18a n18a v18_a 0.2
r14a n14a v14_a 0.2
r10a n10a v10_a 0.2
r06a n06a v06_a 0.2
r18b n18b v18_b 0.2
r14b n14b v14_b 0.2
r10b n10b v10_b 0.2
r06b n06b v06_b 0.2
c18a v18_a 0 200p
c14a v14_a 0 200p
c10a v10_a 0 200p
c06a v06_a 0 200p
c18b v18_b 0 200p
c14b v14_b 0 200p
c10b v10_b 0 200p
c06b v06_b 0 200p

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
* guards normalised to rise on release, make nodes to rise on make
let a_g18 = v(xdut.xa.xcore.rel18)
let a_g14 = v(xdut.xa.xcore.rel14)
let a_g10 = v(vdrv) - v(xdut.xa.xcore.rel10_b)
let a_g06 = v(vdrv) - v(xdut.xa.xcore.rel06_b)
let b_g18 = v(xdut.xb.xcore.rel18)
let b_g14 = v(xdut.xb.xcore.rel14)
let b_g10 = v(vdrv) - v(xdut.xb.xcore.rel10_b)
let b_g06 = v(vdrv) - v(xdut.xb.xcore.rel06_b)
let a_m18 = v(xdut.xa.xcore.tr18)
let a_m14 = v(xdut.xa.xcore.tr14)
let a_m10 = v(vdrv) - v(xdut.xa.xcore.tr10n)
let a_m06 = v(vdrv) - v(xdut.xa.xcore.tr06)
let b_m18 = v(xdut.xb.xcore.tr18)
let b_m14 = v(xdut.xb.xcore.tr14)
let b_m10 = v(vdrv) - v(xdut.xb.xcore.tr10n)
let b_m06 = v(vdrv) - v(xdut.xb.xcore.tr06)
wrdata switching.dat clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0 r18 r14 r10 r06
+ a_i18 a_i14 a_i10 a_i06 b_i18 b_i14 b_i10 b_i06 a_g18 a_g14 a_g10 a_g06 b_g18 b_g14 b_g10 b_g06
+ a_m18 a_m14 a_m10 a_m06 b_m18 b_m14 b_m10 b_m06
rusage time
.endc
.end
