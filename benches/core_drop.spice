mode-ladder core drop bench: p18 switch of the drawn core at 36 mA
* The core alone holds level 3: the tail inputs come from kit buffers, the guard releases the
* p18 make, and the drop is read from the v18 pin to the PA pin, as in the drop bench.

.include ../cells/switch_core.spice

vdrvs rdrv 0 {vdd}
rdrv rdrv vdrv 0.1
cdrv vdrv 0 1n
v18s r18 0 {vdd}
v14s r14 0 {v14}
v10s r10 0 {v10}
v06s r06 0 {v06}
r18 r18 v18 0.2
r14 r14 v14 0.2
r10 r10 v10 0.2
r06 r06 v06 0.2

* level 3: p18 make input low, every other switch held off; trim code 8
vlog vlogic 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
xb18 lo 0 0 vlogic vlogic f18 sky130_fd_sc_hd__buf_2
xb14 hi 0 0 vlogic vlogic f14 sky130_fd_sc_hd__buf_2
xb10p hi 0 0 vlogic vlogic f10p sky130_fd_sc_hd__buf_2
xb10n lo 0 0 vlogic vlogic f10n sky130_fd_sc_hd__buf_2
xb06 lo 0 0 vlogic vlogic f06 sky130_fd_sc_hd__buf_2
xc3 hi 0 0 vlogic vlogic b3 sky130_fd_sc_hd__buf_2
xc2 lo 0 0 vlogic vlogic b2 sky130_fd_sc_hd__buf_2
xc1 lo 0 0 vlogic vlogic b1 sky130_fd_sc_hd__buf_2
xc0 lo 0 0 vlogic vlogic b0 sky130_fd_sc_hd__buf_2

xdut f18 f14 f10p f10n f06 b3 b2 b1 b0 v18 v14 v10 v06 pa vdrv 0 switch_core

* 36 mA from the PA pin, with the PA's capacitance
ipa pa 0 36m
cpa pa 0 5p

.tran 20p 10n
.control
set num_threads=1
run
let across = v(v18) - v(pa)
meas tran drop find across at=9.5n
let drop_mv = drop * 1000
print drop_mv
rusage time
.endc
.end
