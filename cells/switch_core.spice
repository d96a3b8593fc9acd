* mode-ladder switch core: arrays, driver tails, guard and trim banks of one cell
.include switch_arrays.spice
.include driver_tail.spice
.include trim_bank.spice
.subckt switch_core f18 f14 f10p f10n f06 b3 b2 b1 b0 v18 v14 v10 v06 pa tap vdrv vss

xt18 f18 tap g18 rel18 vdrv vss tail_p wlp=200 wln=200 wlg=260
xt14 f14 tr14 g14 rel14 vdrv vss tail_p wlp=240 wln=200 wlg=260
xt10p f10p tr10p g10p rel10 vdrv vss tail_p wlp=80 wln=100 wlg=140
xt10n f10n tr10n g10n rel10_b vdrv vss tail_n wln=250 wlp=800 wlg=1000
xt06 f06 tr06 g06 rel06_b vdrv vss tail_n wln=30 wlp=100 wlg=120

xguard g18 g14 g10p g10n g06 rel18 rel14 rel10 rel10_b rel06_b vdrv vss off_guard

* one code on every trim node, so all four levels move together
xb18 tap b3 b2 b1 b0 vss trim_bank
xb14 tr14 b3 b2 b1 b0 vss trim_bank
xb10p tr10p b3 b2 b1 b0 vss trim_bank
xb10n tr10n b3 b2 b1 b0 vss trim_bank
xb06 tr06 b3 b2 b1 b0 vss trim_bank

xsw v18 v14 v10 v06 pa g18 g14 g10p g10n g06 vdrv vss switch_arrays
.ends switch_core
