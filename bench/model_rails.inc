* model, op-amp alone: the rails, open loop and overdriven either way

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
xbias vdd 0 nbias ncas pbias pcas pd sw_bias

* These copies have a deck of their own because their operating point takes gmin stepping,
* which every analysis of the op-amp deck would repeat.
vlow low mid dc -0.1
xlow vdd 0 low mid out_low ncas pbias pcas low_foldp low_foldn pd sw_opamp
vhigh high mid dc 0.1
xhigh vdd 0 high mid out_high ncas pbias pcas high_foldp high_foldn pd sw_opamp
rpd pd 0 1k

.control
set num_threads=1
op
let out_low_v = v(out_low)
let out_high_v = v(out_high)
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
.endc
