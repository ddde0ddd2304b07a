spelt_whip start_supply: supply at which the bias starts on a slow ramp

* supply ramp 0 to 100 us, reference divider
vdd vdd_src 0 pwl(0 0 100u {vdd})
rdd vdd_src vdd 1
rref1 vdd vref 20k
rref2 vref 0 20k

* logic pins at rest (trim idle, powered up)
rtrim trim 0 1k
rzero zero 0 1k
rclk clk 0 50
rpd pd 0 1k
.include code_reset.inc

* whip at rest, mixer input
vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
.include wiring.inc

* Final values are read 20 us after the ramp. The core current is the drop on the core resistor.
* The 20 ns step limit holds the supply to about 0.4 mV a step on the ramp.
.control
save v(vdd) v(xdut.xbias.core_r) v(xdut.nbias)
tran 20n 120u 0 20n
let core = v(xdut.xbias.core_r)
let nbias = v(xdut.nbias)
let last = length(core) - 1
let core_share = core / core[last]
let nbias_error = abs(nbias / nbias[last] - 1)
meas tran start_supply_v find v(vdd) when core_share = 0.5 rise = 1
meas tran nbias_supply_v find v(vdd) when nbias_error = 0.05 cross = last
let core_final_mv = core[last] * 1e3
echo "core_final_mv = $&core_final_mv"
.endc
