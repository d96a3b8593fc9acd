* mode-ladder switch core: arrays, driver tails, guard and trim banks of one cell
.include switch_arrays.spice
.include driver_tail.spice
.include trim_bank.spice
.subckt switch_core f18 f14 f10p f10n f06 b3 b2 b1 b0 v18 v14 v10 v06 pa vdrv vss

* The guard is released from the old switch's penultimate stage while the new make is
* still in its front, and the make edges are faster than the breaks, so dead time stays
* short although the guard path is three gates. P is near three times N in every
* penultimate stage, so a code moves make and break edges alike.
xt18 f18 tr18 g18 rel18 vdrv vss tail_p pm=30 nm=10 wlp=500 wln=160 wlg=220
xt14 f14 tr14 g14 rel14 vdrv vss tail_p pm=36 nm=12 wlp=400 wln=260 wlg=340
xt10p f10p tr10p g10p rel10 vdrv vss tail_p pm=8 nm=3 wlp=35 wln=100 wlg=140
* the 8000 um lvt gate takes 11.6 pC, the largest tail by far
xt10n f10n tr10n g10n rel10 vdrv vss tail_n pm=42 nm=24 wln=170 wlp=700 wlg=288
xt06 f06 tr06 g06 rel06 vdrv vss tail_n pm=4 nm=2 wln=25 wlp=100 wlg=24

xguard f18 f14 f10p f10n f06 rel18 rel14 rel10 rel06 vdrv vss off_guard

* one code on every trim node, so all four levels move together; units scale with the
* stage that drives each make edge, and the NMOS units with the guard in series
xi3 b3_b b3 vdrv vss bank_invert
xi2 b2_b b2 vdrv vss bank_invert
xi1 b1_b b1 vdrv vss bank_invert
xi0 b0_b b0 vdrv vss bank_invert
xb18 tr18 b3 b2 b1 b0 b3_b b2_b b1_b b0_b vdrv vss trim_bank side=6.3 wn=4.75 wp=9.5
xb14 tr14 b3 b2 b1 b0 b3_b b2_b b1_b b0_b vdrv vss trim_bank side=6.9 wn=5.5 wp=11
xb10p tr10p b3 b2 b1 b0 b3_b b2_b b1_b b0_b vdrv vss trim_bank side=3.25 wn=1.55 wp=3.1
xb10n tr10n b3 b2 b1 b0 b3_b b2_b b1_b b0_b vdrv vss trim_bank side=10 wn=11 wp=22
xb06 tr06 b3 b2 b1 b0 b3_b b2_b b1_b b0_b vdrv vss trim_bank side=2.33 wn=0.78 wp=1.55

xsw v18 v14 v10 v06 pa g18 g14 g10p g10n g06 vdrv vss switch_arrays
.ends switch_core
