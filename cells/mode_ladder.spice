* mode-ladder top: two switching cells and the phase detector
.subckt mode_ladder clk en test la1 la0 lb1 lb0 ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0
+ sel strobe c7 c6 c5 c4 c3 c2 c1 c0 cmp pa_a pa_b
+ v18_a v14_a v10_a v06_a v18_b v14_b v10_b v06_b vdrv vss
xa clk en test toggle la1 la0 ta3 ta2 ta1 ta0 v18_a v14_a v10_a v06_a pa_a vdrv vss
+ switching_cell
xb clk en test toggle lb1 lb0 tb3 tb2 tb1 tb0 v18_b v14_b v10_b v06_b pa_b vdrv vss
+ switching_cell
xpd clk test sel strobe c7 c6 c5 c4 c3 c2 c1 c0 pa_a pa_b toggle cmp vdrv vss
+ phase_detector
.ends mode_ladder
