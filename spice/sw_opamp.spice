* sw_opamp: folded-cascode LVT input stage and Miller-compensated class-A second stage

.subckt sw_opamp vdd vss inp inn out nbias ncas pbias pcas foldp foldn pd

* input pair
* 100 um2 each for matching and 1/f, L 0.5 keeps Cgs on inn inside the 2 pF budget
xm1 foldp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=29 pd=209.6 ps=209.6
xm2 foldn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=29 pd=209.6 ps=209.6

* tail, 120 units of the nbias reference
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=34.8 pd=247 ps=247

* folding sources, 100 units each
* L 1 because at L 0.5 the LVT PMOS has an Early voltage near 1 V and robs the cascodes of signal current.
xmp1 foldp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40 ad=58 as=58 pd=411.6 ps=411.6
xmp2 foldn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40 ad=58 as=58 pd=411.6 ps=411.6

* folding cascodes, 30 units at the pcas density
xmc1 first pcas foldp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.5 ps=123.5
xmc2 mirror pcas foldn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.5 ps=123.5

* wide-swing mirror, diode on the inn side
xmn3 first ncas sinkp vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.7 ps=61.7
xmn4 mirror ncas sinkn vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.7 ps=61.7
xmn1 sinkp mirror vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=8.7 pd=61.7 ps=61.7
xmn2 sinkn mirror vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=8.7 pd=61.7 ps=61.7

* second stage, 150 units, 1.5 mA
xmn5 out first vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
xmp5 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=60 ad=87 as=87 pd=617.4 ps=617.4

* Miller compensation
xcc out comp sky130_fd_pr__cap_mim_m3_1 w=59 l=59
xrz comp first sky130_fd_pr__res_generic_po w=1 l=3

* power-down pull-down
* It holds xmn5 off, so out is left to the power-down gate in sw_dcfb.
xnpd first pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sw_opamp
