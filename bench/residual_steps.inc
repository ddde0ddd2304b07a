* residual, part 1: the centre code step in trim mode (settle phase) and in normal mode, with no bench offset

vdd vdd 0 {vdd}
rclk clk 0 50
vtrim trim_src 0 0
rtrim trim_src trim 1k
vzero zero_src 0 0
rzero zero_src zero 1k
vcode5 code5_src 0 0
rcode5 code5_src code5 1k
vcode4 code4_src 0 0
rcode4 code4_src code4 1k
vcode3 code3_src 0 0
rcode3 code3_src code3 1k
vcode2 code2_src 0 0
rcode2 code2_src code2 1k
vcode1 code1_src 0 0
rcode1 code1_src code1 1k
vcode0 code0_src 0 0
rcode0 code0_src code0 1k

.control
op
let high = v(vdd)
set high = "$&high"
let offset = (v(out) - v(vref)) * 1e3
set normal0 = "$&offset"

alter vcode5 dc = $high
op
let offset = (v(out) - v(vref)) * 1e3
set normal32 = "$&offset"

alter vtrim dc = $high
alter vzero dc = $high
op
let offset = (v(out) - v(vref)) * 1e3
echo "trim32_mv = $&offset"

alter vcode5 dc = 0
alter vcode4 dc = $high
alter vcode3 dc = $high
alter vcode2 dc = $high
alter vcode1 dc = $high
alter vcode0 dc = $high
op
let offset = (v(out) - v(vref)) * 1e3
echo "trim31_mv = $&offset"

alter vcode5 dc = $high
alter vtrim dc = 0
alter vzero dc = 0
op
let offset = (v(out) - v(vref)) * 1e3
let lsb_mv = (offset - $normal0) / 63
echo "lsb_mv = $&lsb_mv"
echo "normal32_mv = $normal32"
.endc
