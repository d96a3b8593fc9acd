mode-ladder drop bench: 1.8 V switch drop at 36 mA
* Both cells hold level 3 while a 36 mA sink loads each PA pin. The drop is read from the
* v18 pin to the PA pin, so it holds the switch and its wiring and not the rail impedance.

.include held_level.spice

* level 3 in both cells, both codes at 8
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
