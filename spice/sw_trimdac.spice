* sw_trimdac: 6-bit offset-binary current steering into the folding nodes

* Each unit sinks about 2.5 uA (W/L a quarter of the nbias reference), so the range is 63 units over gm1, about 16 mV.
* Bit k is 2^k unit fingers of W=1 L=2 under one cascode and one switch pair. A set bit steers its units to foldp,
* which raises the output, and a clear bit steers them to foldn.

.subckt sw_trimdac vdd vss nbias ncas trim code5 code4 code3 code2 code1 code0 foldp foldn

* bit 5, 32 units
xs5 cas5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 mult=32 ad=0.29 as=0.145 pd=2.58 ps=1.29
xc5 steer5 ncas cas5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=32 mult=32 ad=0.145 as=0.154 pd=1.29 ps=1.37
xp5 foldp on5 steer5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.145 as=0.163 pd=1.29 ps=1.45
xn5 foldn off5 steer5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.145 as=0.163 pd=1.29 ps=1.45
xio5 off5 code5 vdd vss dac_inverter
xin5 on5 off5 vdd vss dac_inverter

* bit 4, 16 units
xs4 cas4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 mult=16 ad=0.29 as=0.145 pd=2.58 ps=1.29
xc4 steer4 ncas cas4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 mult=16 ad=0.145 as=0.163 pd=1.29 ps=1.45
xp4 foldp on4 steer4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.145 as=0.181 pd=1.29 ps=1.61
xn4 foldn off4 steer4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.145 as=0.181 pd=1.29 ps=1.61
xio4 off4 code4 vdd vss dac_inverter
xin4 on4 off4 vdd vss dac_inverter

* bit 3, 8 units
xs3 cas3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad=0.29 as=0.145 pd=2.58 ps=1.29
xc3 steer3 ncas cas3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8 ad=0.145 as=0.181 pd=1.29 ps=1.61
xp3 foldp on3 steer3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.145 as=0.218 pd=1.29 ps=1.94
xn3 foldn off3 steer3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.145 as=0.218 pd=1.29 ps=1.94
xio3 off3 code3 vdd vss dac_inverter
xin3 on3 off3 vdd vss dac_inverter

* bit 2, 4 units
xs2 cas2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.145 pd=2.58 ps=1.29
xc2 steer2 ncas cas2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.145 as=0.218 pd=1.29 ps=1.94
xp2 foldp on2 steer2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.145 as=0.29 pd=1.29 ps=2.58
xn2 foldn off2 steer2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.145 as=0.29 pd=1.29 ps=2.58
xio2 off2 code2 vdd vss dac_inverter
xin2 on2 off2 vdd vss dac_inverter

* bit 1, 2 units
xs1 cas1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
xc1 steer1 ncas cas1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.145 as=0.29 pd=1.29 ps=2.58
xp1 foldp on1 steer1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 foldn off1 steer1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xio1 off1 code1 vdd vss dac_inverter
xin1 on1 off1 vdd vss dac_inverter

* bit 0, 1 unit
xs0 cas0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.295 as=0.295 pd=1.89 ps=1.89
xc0 steer0 ncas cas0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.295 as=0.295 pd=1.89 ps=1.89
xp0 foldp on0 steer0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn0 foldn off0 steer0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xio0 off0 code0 vdd vss dac_inverter
xin0 on0 off0 vdd vss dac_inverter

* trim-mode shift, one unit on foldn
* One unit on one node alone is half an LSB. It moves the comparison down by half an LSB, so the search,
* which ends just below zero, leaves a residual centred on zero. Outside trim the unit is dumped to vdd.
xst cast nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.295 as=0.295 pd=1.89 ps=1.89
xct steert ncas cast vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.295 as=0.295 pd=1.89 ps=1.89
xpt foldn trim_on steert vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnt vdd trim_off steert vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiot trim_off trim vdd vss dac_inverter
xint trim_on trim_off vdd vss dac_inverter

.ends sw_trimdac

.subckt dac_inverter out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_inverter
