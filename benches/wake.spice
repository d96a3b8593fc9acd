mode-ladder wake bench: supply ramp, standby, then en raised at three clock phases
* The supplies ramp in 20 ns with en low and the clock stopped. Each wake-up follows the
* datasheet order: the wanted word is set, the clock runs and loads it, then en rises
* (1, 4 and 7 ns after a clock edge). Between wake-ups en falls and the word changes.

.include ../cells/switching_cell.spice
.include ../cells/mode_ladder.spice

* supply ramp
vdrvs rdrv 0 pwl(0 0 20n {vdd})
rdrv rdrv vdrv 0.1
cdrv vdrv 0 1n
v18s r18 0 pwl(0 0 20n {vdd})
v14s r14 0 pwl(0 0 20n {v14})
v10s r10 0 pwl(0 0 20n {v10})
v06s r06 0 pwl(0 0 20n {v06})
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

* clock from 45 ns, words 3 then 0, 3 and 1, en high at 46, 69 and 102 ns
vlog vlogic 0 pwl(0 0 20n {vdd})
vclk clks 0 pulse(0 1 45n 50p 50p 4.95n 10n)
vw1 w1s 0 pwl(0 1 40n 1 40.1n 0 62n 0 62.1n 1 87n 1 87.1n 0)
vw0 w0s 0 pwl(0 1 40n 1 40.1n 0 62n 0 62.1n 1)
ven ens 0 pwl(0 0 46n 0 46.1n 1 60n 1 60.1n 0 69n 0 69.1n 1 85.5n 1 85.6n 0 102n 0 102.1n 1)
bclk sclk 0 v=v(clks)*v(vlogic)
bw1 sw1 0 v=v(w1s)*v(vlogic)
bw0 sw0 0 v=v(w0s)*v(vlogic)
ben sen 0 v=v(ens)*v(vlogic)
xbclk sclk 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
xbw1 sw1 0 0 vlogic vlogic w1 sky130_fd_sc_hd__buf_2
xbw0 sw0 0 0 vlogic vlogic w0 sky130_fd_sc_hd__buf_2
xben sen 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2

vtest test 0 0
vlo lo 0 0
vhi hi 0 pwl(0 0 20n {vdd})

xdut clk en test w1 w0 w1 w0 hi lo lo lo hi lo lo lo
+ lo lo lo lo lo lo lo lo lo lo cmp pa_a pa_b
+ v18_a v14_a v10_a v06_a v18_b v14_b v10_b v06_b vdrv 0 mode_ladder

rla pa_a 0 50
cla pa_a 0 5p
rlb pa_b 0 50
clb pa_b 0 5p

.tran 20p 120n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let a_i18 = i(vi18a)
let a_i14 = i(vi14a)
let a_i10 = i(vi10a)
let a_i06 = i(vi06a)
let b_i18 = i(vi18b)
let b_i14 = i(vi14b)
let b_i10 = i(vi10b)
let b_i06 = i(vi06b)
wrdata wake.dat en vdrv pa_a pa_b a_i18 a_i14 a_i10 a_i06 b_i18 b_i14 b_i10 b_i06
rusage time
.endc
.end
