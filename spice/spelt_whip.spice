* spelt_whip: the five blocks wired as one macro

* The trim logic is not in here. Its outputs (trim, zero, code5..code0) arrive already buffered by
* sky130_fd_sc_hd__buf_2 cells, and dec goes back to it. pd high powers the macro down.
.subckt spelt_whip vdd vss inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd
xbias vdd vss nbias ncas pbias pcas pd sw_bias
xamp vdd vss vref inn out ncas pbias pcas foldp foldn pd sw_opamp
xfb vdd vss out inn vref trim zero pd sw_dcfb
xdac vdd vss nbias ncas trim code5 code4 code3 code2 code1 code0 foldp foldn sw_trimdac
xlatch vdd vss clk trim out vref dec sw_latch
.ends spelt_whip
