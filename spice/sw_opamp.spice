* sw_opamp: folded-cascode LVT input stage and Miller-compensated class-A second stage

.subckt sw_opamp vdd vss inp inn out ncas pbias pcas foldp foldn pd

* input pair
* 100 um2 each for matching and 1/f, L 0.5 keeps Cgs on inn inside the 2 pF budget
xm1 foldp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=40 mult=40 ad=0.725 as=0.761 pd=5.29 ps=5.55
xm2 foldn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=40 mult=40 ad=0.725 as=0.761 pd=5.29 ps=5.55

* tail and its reference
* The tail mirrors two folding-source fingers, so its current follows the folding sources at every corner
* and when pd falls. Low resistors raise every bias current by a third, so the tail is W/L 3200 at L 0.5
* (80 fingers over a diode of 6) to keep 50 mV of Vds over Vdsat at ss, 1.62 V, 85 C.
xmt tail ntail vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=80 mult=80 ad=2.9 as=3.05 pd=20.29 ps=21.3
xmtp ntail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=2 mult=2 ad=2.9 as=3.05 pd=20.29 ps=21.3
xmtd ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=6 mult=6 ad=2.9 as=3.05 pd=20.29 ps=21.3

* folding sources, 100 units each
* L 1 because at L 0.5 the LVT PMOS has an Early voltage near 1 V and robs the cascodes of signal current.
xmp1 foldp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=20 mult=20 ad=2.9 as=3.05 pd=20.29 ps=21.3
xmp2 foldn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=20 mult=20 ad=2.9 as=3.05 pd=20.29 ps=21.3

* folding cascodes, 30 units at the pcas density
xmc1 first pcas foldp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=6 mult=6 ad=2.9 as=3.87 pd=20.29 ps=27.05
xmc2 mirror pcas foldn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=6 mult=6 ad=2.9 as=3.87 pd=20.29 ps=27.05

* wide-swing mirror, diode on the inn side
xmn3 first ncas sinkp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=6 mult=6 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmn4 mirror ncas sinkn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=6 mult=6 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmn1 sinkp mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=6 mult=6 ad=1.45 as=1.69 pd=10.29 ps=12.01
xmn2 sinkn mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=6 mult=6 ad=1.45 as=1.69 pd=10.29 ps=12.01

* second stage, 150 units, 1.5 mA
xmn5 out first vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=10 mult=10 ad=1.45 as=1.74 pd=10.29 ps=12.35
xmp5 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=30 mult=30 ad=2.9 as=3.09 pd=20.29 ps=21.64

* Miller compensation
xcc out comp sky130_fd_pr__cap_mim_m3_1 w=59 l=59
xrz comp first sky130_fd_pr__res_generic_po w=1 l=3

* power-down pull-downs
* xnpd holds xmn5 off, so out is left to the power-down gate in sw_dcfb. xntd takes xmtp's leakage, which
* the tail's diode would otherwise mirror 13 times into the tail (2.4 uA at ff, 1.98 V, 85 C).
xnpd first pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xntd ntail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sw_opamp
