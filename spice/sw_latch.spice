* sw_latch: clocked comparator of the trim loop, q high when inp is above inn

.subckt sw_latch vdd vss clk en inp inn q

* Estimated wiring is folded into the drain areas and perimeters of xcp/xcn (3 fF on ck),
* xinp/xinn (1 fF on xp and xn), xlp1/xlp2 (2 fF on sn and rn) and xbp2/xbn2 (3 fF on q).

* clock gate, ckb = not (clk and en)
xgp1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2 ckb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn1 ckb clk gmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2 gmid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gated clock driver, 3:1.5 for about 15 fF of gates
xcp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=2.87 as=0.87 pd=10.6 ps=6.58
xcn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=1.44 as=0.44 pd=3.58 ps=3.58

* tail, a weak 0.42/4 switch
* It holds the pair to a few uA, so integration takes about 10 ns and the charge kicked into the
* amplifier's output drains through its own impedance before the decision. A strong tail left about
* 0.35 mV of offset behind 200 ohm at ff_cold.
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair, LVT 1/0.5
* LVT for overdrive at a 0.81 V common mode at ss_cold, and about 5 fF of gate on each input.
xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=1.04 as=0.29 pd=4.58 ps=2.58
xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=1.04 as=0.29 pd=4.58 ps=2.58

* integration capacitors, about 12 fF each
xcxp vss xp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xcxn vss xn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* regenerative pair, NMOS 1/0.3 for matching
xln1 sn rn xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 rn sn xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regenerative pair, PMOS 1/0.3 for matching
xlp1 sn rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=2.29 as=0.29 pd=6.58 ps=2.58
xlp2 rn sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=2.29 as=0.29 pd=6.58 ps=2.58

* reset switches, 1 um for 500 ns of reset
xrs1 sn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 rn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs3 xp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs4 xn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* isolation buffers, minimum size
* sn and rn fall together to mid-rail before they split. Two inverters keep the NAND latch, whose
* gate load then depends on the stored state, off these nodes, to avoid 2 to 3 mV of hysteresis.
xip1 sb sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1 sb sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 rb rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2 rb rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3 sd sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin3 sd sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip4 rd rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin4 rd rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND SR latch, set by sd low and reset by rd low, minimum size
xsp1 qi sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsp2 qi qbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn1 qi qbi smid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn2 smid sd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp1 qbi rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp2 qbi qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn1 qbi qi rmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn2 rmid rd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output buffer, 2:1 last stage for the logic input and wiring
xbp1 qd qi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1 qd qi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbp2 q qd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=2.58 as=0.58 pd=8.58 ps=4.58
xbn2 q qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1.29 as=0.29 pd=2.58 ps=2.58

.ends sw_latch
