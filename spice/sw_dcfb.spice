* sw_dcfb: signal and DC feedback around sw_opamp, trim gates and the vref reservoir

.subckt sw_dcfb vdd vss out inn vref trim zero pd

* signal feedback, 4.02 pF with routing
* One square keeps the gain on the MIM's own spread. At 44.6 um the drawn block's 10 fF of out to inn wiring
* leaves the low end of the gain window 0.02 dB inside at cap high.
* The top plate is on inn, so the bottom plate's larger parasitic to substrate loads out.
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* DC feedback, about 1 Mohm, 40 kHz corner with Cf
* Four 250 um strips at 0.35 um, folded in layout.
xrf1 out rf1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf4 rf3 rfgate vss sky130_fd_pr__res_high_po w=0.35 l=250

* Rf gate, open in trim mode
* At the inn end both terminals sit at vref, so the gate's resistance does not follow the output swing.
* At the out end it rectified long-wave tones at ss_cold. LVT on both sides for drive at mid-rail.
xnrf rfgate trim_b inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprf rfgate trim inn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inn to vref, closed while deciding
* Both devices are LVT because their gates see only 0.81 V of drive at mid-rail on 1.62 V. The pair is
* 290 ohm at ss_cold (2.6 kohm with a standard NMOS of W=10), for about 120 fF on inn.
xnref inn decide vref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8 ad=0.725 as=0.906 pd=5.29 ps=6.61
xpref inn decide_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=8 mult=8 ad=0.725 as=0.906 pd=5.29 ps=6.61

* reset gate, out to inn while zero is high
* The 10 kohm keeps Cf in charge of beta at the follower's crossover, so the follower stays stable.
xnrs out zero reset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprs out zero_b reset vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrs reset inn vss sky130_fd_pr__res_high_po w=1 l=30

* power-down gate, out to vref while pd is high
* The op-amp is off then, so the gate only carries leakage and out stays within a few mV of vref.
xnpd out pd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppd out pd_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vref reservoir, 20 pF
xcv1 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcv2 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcv3 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcv4 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* gate drive
xnit trim_b trim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpit trim_b trim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xniz zero_b zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpiz zero_b zero vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnip pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpip pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decide = trim and not zero, as a NOR of trim_b and zero
xnd1 decide trim_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd2 decide zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd1 nor_mid trim_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2 decide zero nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnib decide_b decide vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpib decide_b decide vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sw_dcfb
