* The macro as the benches see it: spelt_whip's blocks, wired as in spice/spelt_whip.spice, with the
* estimated loads of the wiring between them. The drawn macro's extraction holds the real wiring.

.subckt spelt_whip_wired vdd vss inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd
xbias vdd vss nbias ncas pbias pcas pd sw_bias
xamp vdd vss vref inn out ncas pbias pcas foldp foldn pd sw_opamp
xfb vdd vss out inn vref trim zero pd sw_dcfb
xdac vdd vss nbias ncas trim code5 code4 code3 code2 code1 code0 foldp foldn sw_trimdac
xlatch vdd vss clk trim out vref dec sw_latch
xwiring vss inn out foldp foldn sw_wiring
.ends spelt_whip_wired

* estimated loads of the wiring between blocks
* inn runs from the pair to Cf, the trim gates and the whip pad, out to the mixer and the latch.
.subckt sw_wiring vss inn out foldp foldn
cwinn inn vss 60f
cwout out vss 150f
cwfoldp foldp vss 40f
cwfoldn foldn vss 40f
.ends sw_wiring
