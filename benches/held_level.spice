* mode-ladder held-level benches (drop, level14): the macro, rails, clock and static inputs
* The deck that includes it ties the level pins to word (high) or lo and adds the load.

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

* clock and a high level bit (word) through kit buffers on their own supply
vlog vlogic 0 {vdd}
vclk clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xbclk clks 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
xbw vlogic 0 0 vlogic vlogic word sky130_fd_sc_hd__buf_2

ven en 0 {vdd}
vtest test 0 0
vhi hi 0 {vdd}
vlo lo 0 0
