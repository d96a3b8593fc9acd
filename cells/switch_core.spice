* mode-ladder switch core: arrays, driver tails, guard and trim banks of one cell
.include switch_arrays.spice
.include driver_tail.spice
.include trim_bank.spice
.subckt switch_core f18 f14 f10p f10n f06 b3 b2 b1 b0 v18 v14 v10 v06 pa vdrv vss

* The guard is released from the old switch's penultimate stage while the new make is
* still in its front, at least 20 ps ahead of every make node at every corner, so the
* make lags of the fronts time the makes and the guard only backs them up. The last
* stages are sized so that the gates cross their thresholds quickly, which keeps the
* dead time from following the thresholds over the corners.
xt18 f18 tr18 g18 rel18 vdrv vss tail_p pm=40 nm=14 wlp=500 wln=260 wlg=360
xt14 f14 tr14 g14 rel14 vdrv vss tail_p pm=42 nm=18 wlp=1200 wln=400 wlg=500
xt10p f10p tr10p g10p rel10 vdrv vss tail_p pm=9 nm=9 wlp=200 wln=100 wlg=140
* the 8000 um lvt gate takes 11.6 pC, the largest tail by far
xt10n f10n tr10n g10n rel10 vdrv vss tail_n pm=45 nm=36 wln=210 wlp=1200 wlg=252
xt06 f06 tr06 g06 rel06 vdrv vss tail_n pm=9 nm=2 wln=35 wlp=100 wlg=24 wpp=2

xguard f18 f14 f10p f10n f06 rel18 rel14 rel10 rel06 vdrv vss off_guard

* One code on every trim node. Each bank is sized from its measured share of every
* transition's code step, its breaks included, and the switch widths set how much of the
* unit each trim edge sees (the narrow tg10 nfet switches cut the break share).
xi3 b3_b b3 vdrv vss bank_invert
xi2 b2_b b2 vdrv vss bank_invert
xi1 b1_b b1 vdrv vss bank_invert
xi0 b0_b b0 vdrv vss bank_invert
xb18 tr18 b3 b2 b1 b0 b3_b b2_b b1_b b0_b vdrv vss trim_bank side=7.14 wn=9.93 wp=6.16
xb14 tr14 b3 b2 b1 b0 b3_b b2_b b1_b b0_b vdrv vss trim_bank side=8.17 wn=5.18 wp=17.39
xb10p tr10p b3 b2 b1 b0 b3_b b2_b b1_b b0_b vdrv vss trim_bank side=2.91 wn=2.24 wp=3.12
xb10n tr10n b3 b2 b1 b0 b3_b b2_b b1_b b0_b vdrv vss trim_bank side=8.67 wn=5.45 wp=27
xb06 tr06 b3 b2 b1 b0 b3_b b2_b b1_b b0_b vdrv vss trim_bank side=2.08 wn=0.62 wp=1.14

xsw v18 v14 v10 v06 pa g18 g14 g10p g10n g06 vdrv vss switch_arrays
.ends switch_core
