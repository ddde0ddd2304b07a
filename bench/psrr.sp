spelt_whip psrr: supply rejection to out, normal mode

* supply with the ripple source in series, reference divider on the rippled supply
* rref1c takes the divider's top to the clean supply for the second run.
vdd vdd_dc 0 {vdd}
vripple vdd vdd_dc dc 0 ac 1
rref1 vdd vref 20k
rref1c vdd_dc vref 1e15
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

* The divider carries the ripple to vref, and out follows vref with a gain of 1 + Ca/Cf, so the figure
* is that of the divider and the reservoir rather than the op-amp.
.control
save v(out)
ac dec 50 10k 100meg
let rejection = db(v(out))
meas ac psrr_150khz_db find rejection at=150e3
meas ac psrr_1mhz_db find rejection at=1e6
meas ac psrr_10mhz_db find rejection at=10e6

* vref from the clean supply, so only the macro's own paths are left
alter rref1 = 1e15
alter rref1c = 20k
ac dec 50 10k 100meg
let rejection = db(v(out))
meas ac clean_150khz_db find rejection at=150e3
meas ac clean_1mhz_db find rejection at=1e6
meas ac clean_10mhz_db find rejection at=10e6
.endc
