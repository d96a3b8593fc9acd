* mode-ladder power switch arrays
* Unit devices are 5 um wide, so the arrays tile in rows and m counts units. PMOS switches
* use l=0.18: at ff_hot l=0.15 leaks 20 nA/um with the PA pin held low and l=0.18 leaks
* 0.05 nA/um, for 19% more on-resistance.
.subckt switch_arrays v18 v14 v10 v06 pa g18 g14 g10p g10n g06 vdrv vss

* p18: 2900 um, 1.58 ohm at ss_hot (4.58 kohm um), 57 mV at 36 mA
xp18 pa g18 v18 vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=580 mult=580
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* p14: 4200 um. The 1.4 V level sits 0.38 V below the n-well, so p14 is the weakest switch
* per um, and it sets the level error at the slow-PMOS cold corners (100 mV with 3600 um)
xp14 pa g14 v14 vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=840 mult=840
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* tg10 pfet: 1000 um, carries most of the current only at the hot corners
xp10 pa g10p v10 vdrv sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=200 mult=200
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* tg10 lvt nfet: 8000 um, 3.4 ohm at ss_cold (27.4 kohm um). The short channel's higher
* threshold costs a third in ohm um, but its gate area per ohm is 43% below l=0.35, so
* it switches with less gate charge and less charge kicked into the PA pin.
xn10 pa g10n v10 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=1600 mult=1600
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* n06: 600 um, 3.8 ohm at ss_hot (2.3 kohm um), 46 mV at 12 mA
xn06 pa g06 v06 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=120 mult=120
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends switch_arrays
