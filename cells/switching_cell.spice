* mode-ladder switching cell
.subckt switching_cell clk en test toggle w1 w0 b3 b2 b1 b0 v18 v14 v10 v06 pa vdrv vss
xdec clk en test toggle w1 w0 on_b18 on_b14 on_b10 on10 on06 vdrv vss level_decoder
xfront on_b18 on_b14 on_b10 on10 on06 f18 f14 f10p f10n f06 vdrv vss driver_front
xcore f18 f14 f10p f10n f06 b3 b2 b1 b0 v18 v14 v10 v06 pa vdrv vss switch_core
.ends switching_cell
