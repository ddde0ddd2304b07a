* sw_bias: weak-inversion beta multiplier with start-up and cascode biases

.subckt sw_bias vdd vss nbias ncas pbias pcas pd

* core mirror
xmp1 core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core pair, K = 8
xmn1 core_n core_n vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2 core_p core_n core_r vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 m=8 mult=8 ad=2.9 as=4.35 pd=20.29 ps=30.44
* xr1 and xr2 are chains of w=1.41 strips, one of the kit's res_high_po widths (28.3 and 55.6 kohm at tt)
xr1a core_r core_r1 vss sky130_fd_pr__res_high_po w=1.41 l=19.285
xr1b core_r1 core_r2 vss sky130_fd_pr__res_high_po w=1.41 l=19.285
xr1c core_r2 core_r3 vss sky130_fd_pr__res_high_po w=1.41 l=19.285
xr1d core_r3 core_r4 vss sky130_fd_pr__res_high_po w=1.41 l=19.285
xr1e core_r4 core_r5 vss sky130_fd_pr__res_high_po w=1.41 l=19.285
xr1f core_r5 vss vss sky130_fd_pr__res_high_po w=1.41 l=19.285

* start-up
xms1 start_a vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4 start_b vss start_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms5 start vss start_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 start core_n vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xms3 core_p start core_n vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nbias reference
xmp3 nbias core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.44
xmn3 nbias ncas nbias_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4 nbias_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ncas
xmp4 ncas core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmn5 ncas ncas ncas_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2a ncas_src ncas_r1 vss sky130_fd_pr__res_high_po w=1.41 l=18.91
xr2b ncas_r1 ncas_r2 vss sky130_fd_pr__res_high_po w=1.41 l=18.91
xr2c ncas_r2 ncas_r3 vss sky130_fd_pr__res_high_po w=1.41 l=18.91
xr2d ncas_r3 ncas_r4 vss sky130_fd_pr__res_high_po w=1.41 l=18.91
xr2e ncas_r4 ncas_r5 vss sky130_fd_pr__res_high_po w=1.41 l=18.91
xr2f ncas_r5 ncas_r6 vss sky130_fd_pr__res_high_po w=1.41 l=18.91
xr2g ncas_r6 ncas_r7 vss sky130_fd_pr__res_high_po w=1.41 l=18.91
xr2h ncas_r7 ncas_r8 vss sky130_fd_pr__res_high_po w=1.41 l=18.91
xr2i ncas_r8 ncas_r9 vss sky130_fd_pr__res_high_po w=1.41 l=18.91
xr2j ncas_r9 ncas_r10 vss sky130_fd_pr__res_high_po w=1.41 l=18.91
xr2k ncas_r10 ncas_r11 vss sky130_fd_pr__res_high_po w=1.41 l=18.91
xr2l ncas_r11 vss vss sky130_fd_pr__res_high_po w=1.41 l=18.91

* pbias reference
xmn6 pbias_sink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn8 pbias ncas pbias_sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5 pbias pcas pbias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6 pbias_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pcas
xmn7 pcas core_n vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp7 pcas pcas pcas_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp8 pcas_src pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down, pd high
* start is held low so that xms3 stays off. The chain then sinks its 0.1 to 0.3 uA into xnps.
xnpi pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppi pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppc core_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpc core_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnps start pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpk ncas pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppb pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppk pcas pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sw_bias
