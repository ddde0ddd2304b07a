spelt_whip powerdown: off through the supply ramp with pd high, its current, and the wake-up when pd falls

* The macro has its own supply source, so that its current is read apart from the bench's divider and pins.
vdd vdd 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})
rref1 vbench vref 20k
rref2 vref 0 20k

* pd high through the ramp, falling at 30 us
vpd pd_src 0 pwl(0 0 1u {vdd} 30u {vdd} 30.001u 0)
rpd pd_src pd 1k

* logic pins at rest (trim idle), the stored code 100000 on the pins
rtrim trim 0 1k
rzero zero 0 1k
rclk clk 0 50
.include code_reset.inc

* whip at rest, mixer input
vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
.include wiring.inc

* Current from a transient, 20 to 28 us, after the ramp and the pin have settled.
* Wake-up from pd falling to the last exit of the core current from 5% of its final value and of the
* output from 0.8 mV of its final offset, both taken over the last 2 us. The excursion is the peak of
* |out - vref| after pd falls, and its duration the time from its first rise above 50 mV to its last fall.
.control
save v(xdut.xbias.core_r) v(out) v(vref) i(vdd)
tran 5n 90u 0 20n
let supply = -i(vdd)
meas tran pd_current avg supply from=20u to=28u
meas tran core_off max v(xdut.xbias.core_r) from=20u to=28u
let core = v(xdut.xbias.core_r)
let offset = v(out) - v(vref)
meas tran core_final avg core from=88u to=90u
meas tran offset_final avg offset from=88u to=90u
let excursion = abs(offset)
meas tran wake_excursion max excursion from=30.001u to=90u
let excursion_us = 0
if wake_excursion gt 0.05
  meas tran excursion_from when excursion = 0.05 rise = 1 from=30.001u
  meas tran excursion_to when excursion = 0.05 fall = last from=30.001u
  let excursion_us = (excursion_to - excursion_from) * 1e6
end
let core_error = abs(core / core_final - 1)
let offset_error = abs(offset - offset_final) * 1e3
meas tran core_at when core_error = 0.05 cross = last from=30u
meas tran offset_at when offset_error = 0.8 cross = last from=30u
let woken = core_at
if offset_at gt woken
  let woken = offset_at
end
let pd_current_ua = abs(pd_current) * 1e6
let core_off_mv = core_off * 1e3
let offset_final_mv = offset_final * 1e3
let wakeup_us = (woken - 30.001u) * 1e6
let wake_excursion_mv = wake_excursion * 1e3
echo "pd_current_ua = $&pd_current_ua"
echo "core_off_mv = $&core_off_mv"
echo "offset_final_mv = $&offset_final_mv"
echo "wakeup_us = $&wakeup_us"
echo "wake_excursion_mv = $&wake_excursion_mv"
echo "wake_excursion_us = $&excursion_us"
.endc
