* model, op-amp alone: open-loop gain and unity-gain frequency

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
xbias vdd 0 nbias ncas pbias pcas pd sw_bias

* The inductor closes the loop at DC only, so out settles at mid-supply and inn is grounded for AC.
vin inp mid dc 0 ac 1
xamp vdd 0 inp inn out ncas pbias pcas foldp foldn pd sw_opamp
rpd pd 0 1k
lfb out inn 1e9
cfb inn 0 1
cload out 0 2p

* A failed operating point falls back to a transient, where the 1 F keeps inn at 0 and out ends at vdd.
* A 1 Tohm shunt on every node lets Newton converge at every corner instead.
.option rshunt=1e12

.control
set num_threads=1
op
let out_dc = v(out)
echo "out_dc = $&out_dc"

ac lin 1 1 1
let a0_db = db(v(out))
echo "a0_db = $&a0_db"
ac dec 20 20e6 2e9
let gain = db(v(out))
meas ac f_unity_hz when gain=0 fall=1
.endc
