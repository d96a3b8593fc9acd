mode-ladder level bench: the 1.4 V level held into the PA load
* Both cells hold level 2 into 50 ohm and 5 pF. The error is read from the ideal 1.4 V
* source to the PA pin, as the switching bench reads it, so it holds the rail resistance,
* the p14 array and its wiring.

.include held_level.spice

* level 2 in both cells, both codes at 8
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
