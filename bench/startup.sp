spelt_whip startup: bias start-up after a 1 us supply ramp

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

* thermal voltage, for the core's expected level
bthermal thermal 0 v=8.617e-5*(temper+273.15)
rthermal thermal 0 1meg

* The core current (drop on the core resistor), nbias and the pbias overdrive must all be within 5%
* of their final values. Each is timed from the end of the ramp to its last exit from that band.
* A core that never ran still settles somewhere, so the time is printed only when the core ends at least
* at half its running level, n Ut ln 8 with n = 1.25 (the lowest seen, at ss_hot).
.control
save v(vdd) v(xdut.xbias.core_r) v(xdut.nbias) v(xdut.pbias) v(out) v(vref) v(thermal)
tran 5n 20u 0 20n
let core = v(xdut.xbias.core_r)
let nbias = v(xdut.nbias)
let pdrive = v(vdd) - v(xdut.pbias)
let last = length(core) - 1
let core_error = abs(core / core[last] - 1)
let nbias_error = abs(nbias / nbias[last] - 1)
let pdrive_error = abs(pdrive / pdrive[last] - 1)
meas tran core_at when core_error = 0.05 cross = last
meas tran nbias_at when nbias_error = 0.05 cross = last
meas tran pdrive_at when pdrive_error = 0.05 cross = last
let settled = core_at
if nbias_at gt settled
  let settled = nbias_at
end
if pdrive_at gt settled
  let settled = pdrive_at
end
let core_final_mv = core[last] * 1e3
let running_mv = 1.25 * v(thermal)[last] * ln(8) * 1e3
let t_start_us = (settled - 1u) * 1e6
echo "core_final_mv = $&core_final_mv"
echo "core_running_mv = $&running_mv"
if core_final_mv ge running_mv / 2
  echo "t_start_us = $&t_start_us"
else
  echo "startup: the core ends at $&core_final_mv mV, under half its running level, so no start time"
end
.endc
