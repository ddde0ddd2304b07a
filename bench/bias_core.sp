sw_bias bias_core: nbias unit current after a 1 us supply ramp

vdd vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 nbias ncas pbias pcas pd sw_bias
rpd pd 0 1k

* one tail unit on nbias, its drain current read by vunit
vunit vdd unit 0
xunit unit nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one folding-source unit on pbias, and the cascode gates' wiring
xpunit 0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cncas ncas 0 1p
cpcas pcas 0 1p

* The unit's current rings from step to step under trapezoidal integration, so it is averaged over the
* last 2 us rather than read at the last point.
.control
save i(vunit)
tran 10n 10u
meas tran unit_a avg i(vunit) from=8u to=10u
let unit_ua = unit_a * 1e6
echo "unit_ua = $&unit_ua"
.endc
