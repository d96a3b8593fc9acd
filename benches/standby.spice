mode-ladder standby bench: power-down current, clock stopped and then running
* en and test low, level words static. The clock is held low up to 200 ns and then runs at
* 100 MHz. Every supply is counted, the level rails too, since their leakage flows into the
* PA loads that hold the outputs.

.include ../cells/switching_cell.spice
.include ../cells/mode_ladder.spice

vdrvs vdrv 0 {vdd}
v18as v18_a 0 {vdd}
v14as v14_a 0 {v14}
v10as v10_a 0 {v10}
v06as v06_a 0 {v06}
v18bs v18_b 0 {vdd}
v14bs v14_b 0 {v14}
v10bs v10_b 0 {v10}
v06bs v06_b 0 {v06}

* clock stopped, then running, through a kit buffer on its own supply
vlog vlogic 0 {vdd}
vclk clks 0 pulse(0 {vdd} 205n 50p 50p 4.95n 10n)
xbclk clks 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
xbw vlogic 0 0 vlogic vlogic word sky130_fd_sc_hd__buf_2

ven en 0 0
vtest test 0 0
vhi hi 0 {vdd}
vlo lo 0 0

xdut clk en test word lo lo word hi lo lo lo hi lo lo lo
+ lo lo lo lo lo lo lo lo lo lo cmp pa_a pa_b
+ v18_a v14_a v10_a v06_a v18_b v14_b v10_b v06_b vdrv 0 mode_ladder

rla pa_a 0 50
cla pa_a 0 5p
rlb pa_b 0 50
clb pa_b 0 5p

.tran 100p 400n
.control
set num_threads=1
run
let supply = abs(i(vdrvs)) + abs(i(v18as)) + abs(i(v14as)) + abs(i(v10as)) + abs(i(v06as))
+ + abs(i(v18bs)) + abs(i(v14bs)) + abs(i(v10bs)) + abs(i(v06bs))
meas tran stopped avg supply from=100n to=200n
meas tran running avg supply from=220n to=400n
meas tran cmp_v find v(cmp) at=195n
let current_ua = stopped * 1e6
let clocked_current_ua = running * 1e6
print current_ua
print clocked_current_ua
print cmp_v
rusage time
.endc
.end
