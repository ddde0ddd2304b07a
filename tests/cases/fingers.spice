* sw_pair, four fingers of one device in both orientations (an end finger with more drain), a dummy, a MOS capacitor and a capacitor
.subckt sw_pair vdd vss a b
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.5 ps=3 w=2 l=0.5
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.5
X3 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.7 ps=4 w=2 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=2 l=0.5
X5 vss b vss vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1 l=1
X6 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=1 l=0.5
X7 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a b 1.5e-15
.ends sw_pair
