spelt_whip whole_pd: supply ramp, start-up and a trim search that a pd pulse between two clock edges restarts

.include tester.inc

* pd high from 12.6 to 13.4 us, between the edges at 12.5 and 13.5 us, in the compare window of bit 4
vpd pd_src 0 pulse(0 {vdd} 12.6u 1n 1n 799n 200u)
rpd pd_src pd 1k

* whip at rest, mixer input
vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p

xlogic vdd 0 clk rst_n start load ci5 ci4 ci3 ci2 ci1 ci0 dec trim zero code5 code4 code3 code2 code1 code0 done pd trim_logic
xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
.include trim_logic.inc
.include wiring.inc

* The restarted search raises done at 105.5 us, and the second offset window ends 30 us later.
.control
save v(out) v(vref) v(done) v(trim) v(zero) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(dec) v(pd) v(vdd)
tran 2n 137u 0 20n

* search timing and code
meas tran done_at when v(done) = 0.9 rise = 1
let high = v(vdd)[length(v(vdd)) - 1]
let done_end = v(done)[length(v(done)) - 1] gt high / 2
let bits = (v(code5) gt high / 2) * 32 + (v(code4) gt high / 2) * 16 + (v(code3) gt high / 2) * 8 + (v(code2) gt high / 2) * 4 + (v(code1) gt high / 2) * 2 + (v(code0) gt high / 2)
let code_final = bits[length(bits) - 1]
let done_us = done_at * 1e6
echo "code_final = $&code_final"
echo "done_us = $&done_us"

* abandon and restart
* Without the pulse done rises at 33.5 us, so a first rise after 40 us means the search was abandoned and
* run again. trim falls first at the abandon, which precedes any done, and rises again at the restart.
let abandoned = done_at gt 40u
echo "abandoned = $&abandoned"
meas tran abandon_at when v(trim) = 0.9 fall = 1
let abandon_us = abandon_at * 1e6
echo "abandon_us = $&abandon_us"
if abandoned
  meas tran restart_at when v(trim) = 0.9 rise = 2
  let restart_us = restart_at * 1e6
  echo "restart_us = $&restart_us"
end

* output offset 20 and 30 us after done, each averaged over 1 us
let offset = v(out) - v(vref)
let from20 = done_at + 19u
let to20 = done_at + 20u
let from30 = done_at + 29u
let to30 = done_at + 30u
meas tran offset20 avg offset from=$&from20 to=$&to20
meas tran offset30 avg offset from=$&from30 to=$&to30
let offset_20us_mv = abs(offset20) * 1e3
let offset_30us_mv = abs(offset30) * 1e3
let offset_signed_mv = offset30 * 1e3
let offset_mv = offset_20us_mv
if offset_30us_mv > offset_mv
  let offset_mv = offset_30us_mv
end
echo "offset_20us_mv = $&offset_20us_mv"
echo "offset_30us_mv = $&offset_30us_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"

* A pass: the search was abandoned, ran again to done, kept done high and left a code off the rails
* within 0.8 mV.
let trim_pass = abandoned * done_end * (code_final gt 0) * (code_final lt 63) * (offset_mv le 0.8)
echo "trim_pass = $&trim_pass"
.endc
