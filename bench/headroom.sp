spelt_whip headroom: Vds minus Vdsat of the op-amp's tail, folding sources and cascodes after start-up

* supply ramp 0 to 1 us, reference divider
vdd vdd_src 0 pwl(0 0 1u {vdd})
rdd vdd_src vdd 1
rref1 vdd vref 20k
rref2 vref 0 20k

* logic pins at rest (trim idle)
rtrim trim 0 1k
rzero zero 0 1k
rclk clk 0 50
.include code_reset.inc

* whip at rest, mixer input
vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k
.include wiring.inc

* Read at the end of a transient from the supply ramp, so the start-up is the one the macro takes.
* The devices are probed by their schematic names, so this bench runs with --schematic.
.control
save v(vdd) v(out) v(xdut.xamp.tail) v(xdut.foldp) v(xdut.foldn) v(xdut.xamp.first) v(xdut.xamp.mirror) v(xdut.xamp.sinkp) v(xdut.xamp.sinkn)
save @m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xamp.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xamp.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xmn3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xamp.xmn4.msky130_fd_pr__nfet_01v8[vdsat]
tran 5n 10u 0 20n
let last = length(v(vdd)) - 1
let supply = v(vdd)[last]
let tail = v(xdut.xamp.tail)[last]
let foldp = v(xdut.foldp)[last]
let foldn = v(xdut.foldn)[last]
let first = v(xdut.xamp.first)[last]
let mirror = v(xdut.xamp.mirror)[last]
let tail_mv = (tail - abs(@m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat][last])) * 1e3
let source_p_mv = (supply - foldp - abs(@m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])) * 1e3
let source_n_mv = (supply - foldn - abs(@m.xdut.xamp.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])) * 1e3
let cascode_p_mv = (foldp - first - abs(@m.xdut.xamp.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])) * 1e3
let cascode_n_mv = (foldn - mirror - abs(@m.xdut.xamp.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])) * 1e3
let sink_cascode_p_mv = (first - v(xdut.xamp.sinkp)[last] - abs(@m.xdut.xamp.xmn3.msky130_fd_pr__nfet_01v8[vdsat][last])) * 1e3
let sink_cascode_n_mv = (mirror - v(xdut.xamp.sinkn)[last] - abs(@m.xdut.xamp.xmn4.msky130_fd_pr__nfet_01v8[vdsat][last])) * 1e3
echo "tail_headroom_mv = $&tail_mv"
echo "source_p_headroom_mv = $&source_p_mv"
echo "source_n_headroom_mv = $&source_n_mv"
echo "cascode_p_headroom_mv = $&cascode_p_mv"
echo "cascode_n_headroom_mv = $&cascode_n_mv"
echo "sink_cascode_p_headroom_mv = $&sink_cascode_p_mv"
echo "sink_cascode_n_headroom_mv = $&sink_cascode_n_mv"
.endc
