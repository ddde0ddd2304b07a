* spelt_whip: the five blocks wired as one macro

* The trim logic is not in here. Its outputs (trim, zero, code5..code0) arrive already buffered by
* sky130_fd_sc_hd__buf_2 cells, and dec goes back to it.
.subckt spelt_whip vdd vss inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec
xbias vdd vss nbias ncas pbias pcas sw_bias
xamp vdd vss vref inn out nbias ncas pbias pcas foldp foldn sw_opamp
xfb vdd vss out inn vref trim zero sw_dcfb
xdac vdd vss nbias ncas trim code5 code4 code3 code2 code1 code0 foldp foldn sw_trimdac
xlatch vdd vss clk trim out vref dec sw_latch
xwiring vss inn out foldp foldn sw_wiring
.ends spelt_whip

* estimated loads of the wiring between blocks
* inn runs from the pair to Cf, the trim gates and the whip pad, out to the mixer and the latch.
.subckt sw_wiring vss inn out foldp foldn
cwinn inn vss 60f
cwout out vss 150f
cwfoldp foldp vss 40f
cwfoldn foldn vss 40f
.ends sw_wiring
