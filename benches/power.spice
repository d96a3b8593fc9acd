mode-ladder power bench: driver-rail power of both cells on a de Bruijn level stream
* Each cell runs two passes of the 16-symbol de Bruijn sequence 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3
* (cell b rotated by eight), so every ordered level pair occurs exactly twice in the 32-symbol
* window and every switch turns on in 3/16 of the symbols. Word PWL made by benches/words.tcl.

.include ../cells/switching_cell.spice
.include ../cells/mode_ladder.spice

* rails: driver rail 0.1 ohm and 1 nF, levels 0.2 ohm and 200 pF a pin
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
va1 wa1 0 pwl(0 1 15n 1 15.1n 0 55n 0 55.1n 1 65n 1 65.1n 0 75n 0 75.1n 1 85n 1 85.1n 0 105n 0
+ 105.1n 1 115n 1 115.1n 0 125n 0 125.1n 1 175n 1 175.1n 0 215n 0 215.1n 1 225n 1 225.1n 0 235n 0
+ 235.1n 1 245n 1 245.1n 0 265n 0 265.1n 1 275n 1 275.1n 0 285n 0 285.1n 1)
va0 wa0 0 pwl(0 1 15n 1 15.1n 0 35n 0 35.1n 1 45n 1 45.1n 0 75n 0 75.1n 1 105n 1 105.1n 0 115n 0
+ 115.1n 1 135n 1 135.1n 0 155n 0 155.1n 1 175n 1 175.1n 0 195n 0 195.1n 1 205n 1 205.1n 0 235n 0
+ 235.1n 1 265n 1 265.1n 0 275n 0 275.1n 1 295n 1 295.1n 0 315n 0 315.1n 1)
vb1 wb1 0 pwl(0 0 25n 0 25.1n 1 35n 1 35.1n 0 45n 0 45.1n 1 95n 1 95.1n 0 135n 0 135.1n 1 145n 1
+ 145.1n 0 155n 0 155.1n 1 165n 1 165.1n 0 185n 0 185.1n 1 195n 1 195.1n 0 205n 0 205.1n 1 255n 1
+ 255.1n 0 295n 0 295.1n 1 305n 1 305.1n 0 315n 0 315.1n 1 325n 1 325.1n 0)
vb0 wb0 0 pwl(0 1 25n 1 25.1n 0 35n 0 35.1n 1 55n 1 55.1n 0 75n 0 75.1n 1 95n 1 95.1n 0 115n 0
+ 115.1n 1 125n 1 125.1n 0 155n 0 155.1n 1 185n 1 185.1n 0 195n 0 195.1n 1 215n 1 215.1n 0 235n 0
+ 235.1n 1 255n 1 255.1n 0 275n 0 275.1n 1 285n 1 285.1n 0 315n 0 315.1n 1)
ba1 sa1 0 v=v(wa1)*{vdd}
ba0 sa0 0 v=v(wa0)*{vdd}
bb1 sb1 0 v=v(wb1)*{vdd}
bb0 sb0 0 v=v(wb0)*{vdd}
xbclk clks 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
xba1 sa1 0 0 vlogic vlogic la1 sky130_fd_sc_hd__buf_2
xba0 sa0 0 0 vlogic vlogic la0 sky130_fd_sc_hd__buf_2
xbb1 sb1 0 0 vlogic vlogic lb1 sky130_fd_sc_hd__buf_2
xbb0 sb0 0 0 vlogic vlogic lb0 sky130_fd_sc_hd__buf_2

* enabled, normal mode with the detector off, both codes mid-range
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

.tran 20p 340n
.control
set num_threads=1
run
meas tran idrv avg i(vdrvs) from=20n to=340n
let driver_mw = -idrv * v(rdrv)[0] * 1000
print driver_mw
rusage time
.endc
.end
