spelt_whip whole: supply ramp, start-up, trim search, normal mode and a 1 MHz tone

.include tester.inc

* whip: a 20 mV tone at 1 MHz from 65 us, behind 8 pF
vemf emf 0 dc 0 sin(0 20m 1meg 65u)
cwhip emf inn 8p

* mixer input
cload out 0 2p

xlogic vdd 0 clk rst_n start load ci5 ci4 ci3 ci2 ci1 ci0 dec trim zero code5 code4 code3 code2 code1 code0 done pd trim_logic
xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k
.include trim_logic.inc
.include wiring.inc

.control
save v(out) v(vref) v(done) v(emf) v(trim) v(zero) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(dec) v(vdd)
tran 2n 76u 0 20n

* search timing and code
meas tran done_at when v(done) = 0.9 rise = 1
let high = v(vdd)[length(v(vdd)) - 1]
let bits = (v(code5) gt high / 2) * 32 + (v(code4) gt high / 2) * 16 + (v(code3) gt high / 2) * 8 + (v(code2) gt high / 2) * 4 + (v(code1) gt high / 2) * 2 + (v(code0) gt high / 2)
let code_final = bits[length(bits) - 1]
let done_us = done_at * 1e6
echo "code_final = $&code_final"
echo "done_us = $&done_us"

* output offset 20 and 30 us after done, each averaged over 1 us
* Cf's charge after the search decays with Rf Cf, at most 5.2 us, so 20 us leaves a few microvolts.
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

* A passing code: the search finished, did not end on a rail code, and left the offset within 0.8 mV.
let trim_pass = (done_at gt 0) * (code_final gt 0) * (code_final lt 63) * (offset_mv le 0.8)
echo "trim_pass = $&trim_pass"

* records for the gain over ten cycles of the tone
linearize v(out) v(emf)
wrdata whole_out.txt v(out)
wrdata whole_emf.txt v(emf)
.endc
