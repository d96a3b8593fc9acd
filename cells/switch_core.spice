* mode-ladder switch core: arrays, driver tails, guard and trim banks of one cell
.include switch_arrays.spice
.include driver_tail.spice
.include trim_bank.spice
.subckt switch_core f18 f14 f10p f10n f06 b3 b2 b1 b0 v18 v14 v10 v06 pa vdrv vss

* last stages sized for gate edges near 60 ps: about 1 um of pull a 10 fF of gate charge,
* the make stack doubled for its series guard; penultimate stages at a fanout near 5
xt18 f18 tr18 g18 rel18 vdrv vss tail_p pm=16 nm=5 wlp=300 wln=240 wlg=320
xt14 f14 tr14 g14 rel14 vdrv vss tail_p pm=18 nm=6 wlp=360 wln=300 wlg=400
xt10p f10p tr10p g10p rel10 vdrv vss tail_p pm=8 nm=3 wlp=120 wln=100 wlg=140
* the 8000 um lvt gate takes 11.6 pC, the largest tail by far
xt10n f10n tr10n g10n rel10_b vdrv vss tail_n pm=44 nm=14 wln=500 wlp=800 wlg=1000
xt06 f06 tr06 g06 rel06_b vdrv vss tail_n pm=4 nm=2 wln=40 wlp=100 wlg=120

xguard g18 g14 g10p g10n g06 rel18 rel14 rel10 rel10_b rel06_b vdrv vss off_guard

* one code on every trim node, so all four levels move together; units scale with
* each penultimate stage
xb18 tr18 b3 b2 b1 b0 vss trim_bank side=5.6 sw=6.2
xb14 tr14 b3 b2 b1 b0 vss trim_bank side=5.94 sw=7
xb10p tr10p b3 b2 b1 b0 vss trim_bank side=3.96 sw=3.1
xb10n tr10n b3 b2 b1 b0 vss trim_bank side=9.28 sw=17
xb06 tr06 b3 b2 b1 b0 vss trim_bank side=2.8 sw=1.55

xsw v18 v14 v10 v06 pa g18 g14 g10p g10n g06 vdrv vss switch_arrays
.ends switch_core
