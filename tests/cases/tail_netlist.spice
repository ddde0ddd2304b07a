* two blocks, each with a device between tail and vss; only sw_opamp's counts
.subckt sw_latch vdd vss clk en inp inn q
X3 tail clk vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends sw_latch
.subckt sw_opamp vdd vss inp inn out ncas pbias pcas foldp foldn pd
X0 tail inn foldn vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5 m=40 mult=40
X7 vss ntail tail vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5 m=40 mult=40
X8 ntail ntail vss vss sky130_fd_pr__nfet_01v8 ad=1.9 pd=13.6 as=1.9 ps=13.6 w=6.5 l=0.5
.ends sw_opamp
