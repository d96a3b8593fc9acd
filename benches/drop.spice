mode-ladder drop bench: 1.8 V switch drop at 36 mA
* Both cells hold level 3 while a 36 mA sink loads each PA pin. The drop is read from the
* v18 pin to the PA pin, so it holds the switch and its wiring and not the rail impedance.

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

* clock and level 3 through kit buffers on their own supply
vlog vlogic 0 {vdd}
vclk clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xbclk clks 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
xbw vlogic 0 0 vlogic vlogic word sky130_fd_sc_hd__buf_2

ven en 0 {vdd}
vtest test 0 0
vhi hi 0 {vdd}
vlo lo 0 0

xdut clk en test word word word word hi lo lo lo hi lo lo lo
+ lo lo lo lo lo lo lo lo lo lo cmp pa_a pa_b
+ v18_a v14_a v10_a v06_a v18_b v14_b v10_b v06_b vdrv 0 mode_ladder

* 36 mA from each PA pin, with the PA's capacitance
ila pa_a 0 36m
cla pa_a 0 5p
ilb pa_b 0 36m
clb pa_b 0 5p

.tran 20p 30n
.control
set num_threads=1
run
let across_a = v(v18_a) - v(pa_a)
let across_b = v(v18_b) - v(pa_b)
meas tran drop_a find across_a at=29n
meas tran drop_b find across_b at=29n
let both = vector(2)
let both[0] = drop_a
let both[1] = drop_b
let drop_mv = vecmax(both) * 1000
print drop_mv
rusage time
.endc
.end
