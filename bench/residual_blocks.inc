* the blocks as in spelt_whip, with inp broken out for a bench offset in series
voffset inp vref dc {offset}
xbias vdd 0 nbias ncas pbias pcas pd sw_bias
xamp vdd 0 inp inn out ncas pbias pcas foldp foldn pd sw_opamp
xfb vdd 0 out inn vref trim zero pd sw_dcfb
rpd pd 0 1k
xdac vdd 0 nbias ncas trim code5 code4 code3 code2 code1 code0 foldp foldn sw_trimdac
xlatch vdd 0 clk trim out vref dec sw_latch
xwiring 0 inn out foldp foldn sw_wiring

* supply, reference, whip at rest, mixer input
rref1 vdd vref 20k
rref2 vref 0 20k
vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p
