sw_opamp a0: open-loop DC gain with the output held at mid-supply

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
xbias vdd 0 nbias ncas pbias pcas pd sw_bias
rpd pd 0 1k
.include ../spice/sw_bias.spice

* The inductor closes the loop at DC only, so the output settles at mid-supply and inn is grounded for AC.
vin inp mid dc 0 ac 1
xdut vdd 0 inp inn out ncas pbias pcas foldp foldn pd sw_opamp
lfb out inn 1e9
cfb inn 0 1
cload out 0 2p

* A failed operating point falls back to ngspice's transient, where the 1 F keeps inn at 0 and out ends at vdd.
* A 1 Tohm shunt on every node lets Newton converge at every corner instead.
.option rshunt=1e12

.control
op
let out_dc = v(out)
echo "out_dc = $&out_dc"
ac dec 10 0.1 1e9
let gain = db(v(out))
meas ac a0_db find gain at=1
meas ac f_unity when gain=0 fall=1
.endc
