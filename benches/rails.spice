* mode-ladder rails of both cells, shared by the model and trim benches' decks:
* driver rail 0.1 ohm and 1 nF, levels 0.2 ohm and 200 pF a pin, as in the switching bench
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
