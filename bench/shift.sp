spelt_whip shift: trim-mode shift against normal mode at the centre codes, in LSB

* supply and reference divider
vdd vdd 0 {vdd}
rref1 vdd vref 20k
rref2 vref 0 20k

* mode pins and code pins through 1 kohm, code 31 to start
vtrim trim_src 0 0
rtrim trim_src trim 1k
vzero zero_src 0 0
rzero zero_src zero 1k
rclk clk 0 50
vcode5 code5_src 0 0
rcode5 code5_src code5 1k
vcode4 code4_src 0 {vdd}
rcode4 code4_src code4 1k
vcode3 code3_src 0 {vdd}
rcode3 code3_src code3 1k
vcode2 code2_src 0 {vdd}
rcode2 code2_src code2 1k
vcode1 code1_src 0 {vdd}
rcode1 code1_src code1 1k
vcode0 code0_src 0 {vdd}
rcode0 code0_src code0 1k

* whip at rest, mixer input
vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k
.include wiring.inc

* Normal mode holds out at vref plus the offset through Rf, and the settle phase of trim mode
* (trim and zero high) holds it there through the reset gate. The difference is the trim-mode shift.
.control
op
let high = v(vdd)
set high = "$&high"
let offset = (v(out) - v(vref)) * 1e3
set normal31 = "$&offset"

alter vtrim dc = $high
alter vzero dc = $high
op
let offset = (v(out) - v(vref)) * 1e3
set trim31 = "$&offset"

alter vcode5 dc = $high
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
op
let offset = (v(out) - v(vref)) * 1e3
set trim32 = "$&offset"

alter vtrim dc = 0
alter vzero dc = 0
op
let offset = (v(out) - v(vref)) * 1e3
set normal32 = "$&offset"

alter vcode5 dc = 0
op
let offset = (v(out) - v(vref)) * 1e3
set normal0 = "$&offset"

alter vcode5 dc = $high
alter vcode4 dc = $high
alter vcode3 dc = $high
alter vcode2 dc = $high
alter vcode1 dc = $high
alter vcode0 dc = $high
op
let offset = (v(out) - v(vref)) * 1e3
set normal63 = "$&offset"

* The LSB is the mean step, as in the dac bench. The centre step is the major carry, whose own
* size sets the residual that the search can leave there: shift below zero, step less shift above.
let lsb_mv = ($normal63 - $normal0) / 63
let step_mv = $normal32 - $normal31
let shift31_mv = $normal31 - $trim31
let shift32_mv = $normal32 - $trim32
let shift31_lsb = shift31_mv / lsb_mv
let shift32_lsb = shift32_mv / lsb_mv
let residual_below_mv = shift31_mv
let residual_above_mv = step_mv - shift31_mv
echo "lsb_mv = $&lsb_mv"
echo "step_mv = $&step_mv"
echo "residual_below_mv = $&residual_below_mv"
echo "residual_above_mv = $&residual_above_mv"
echo "shift_lsb = $&shift31_lsb"
echo "shift_lsb = $&shift32_lsb"
.endc
