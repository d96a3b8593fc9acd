mode-ladder level bench: the 1.4 V level held into the PA load
* Both cells hold level 2 into 50 ohm and 5 pF. The error is read from the ideal 1.4 V
* source to the PA pin, as the switching bench reads it, so it holds the rail resistance,
* the p14 array and its wiring.

.include ../cells/switching_cell.spice
.include ../cells/mode_ladder.spice

vdrvs rdrv 0 {vdd}
rdrv rdrv vdrv 0.1
cdrv vdrv 0 1n
v18s r18 0 {vdd}
v14s r14 0 {v14}
v10s r10 0 {v10}
v06s r06 0 {v06}
r18a r18 v18_a 0.2
r14a r14 v14_a 0.2
r10a r10 v10_a 0.2
r06a r06 v06_a 0.2
r18b r18 v18_b 0.2
r14b r14 v14_b 0.2
r10b r10 v10_b 0.2
r06b r06 v06_b 0.2

* clock and level 2 through kit buffers on their own supply
vlog vlogic 0 {vdd}
vclk clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xbclk clks 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
xbw vlogic 0 0 vlogic vlogic word sky130_fd_sc_hd__buf_2

ven en 0 {vdd}
vtest test 0 0
vhi hi 0 {vdd}
vlo lo 0 0

xdut clk en test word lo word lo hi lo lo lo hi lo lo lo
+ lo lo lo lo lo lo lo lo lo lo cmp pa_a pa_b
+ v18_a v14_a v10_a v06_a v18_b v14_b v10_b v06_b vdrv 0 mode_ladder

rla pa_a 0 50
cla pa_a 0 5p
rlb pa_b 0 50
clb pa_b 0 5p

.tran 20p 30n
.control
set num_threads=1
run
let off_a = abs(v(r14) - v(pa_a))
let off_b = abs(v(r14) - v(pa_b))
meas tran error_a find off_a at=29n
meas tran error_b find off_b at=29n
let both = vector(2)
let both[0] = error_a
let both[1] = error_b
let level_error_mv = vecmax(both) * 1000
print level_error_mv
rusage time
.endc
.end
