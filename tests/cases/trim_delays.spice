Known trim-node delays for the trim fit tests
* Clock edges at 10, 20, 30 and 40 ns. The node rises 300 ps after the edges at 10 and 30 ns
* and falls 250 ps after those at 20 and 40 ns; a second node never switches.

vdrv vdrv 0 1.8
vclk clk 0 pulse(0 1.8 9.99n 20p 20p 4.98n 10n)
vnode node 0 pwl(0 0 10.28n 0 10.32n 1.8 20.23n 1.8 20.27n 0 30.28n 0 30.32n 1.8 40.23n 1.8 40.27n 0)
vstill still 0 0.2

.tran 10p 48n 0 10p

.control
set num_threads=1
run
let clk = v(clk)
let vdrv = v(vdrv)
let node = v(node)
let still = v(still)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata delays.dat clk vdrv node still
.endc
.end
