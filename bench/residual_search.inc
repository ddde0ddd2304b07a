* residual, part 2: the search with the bench offset, then normal mode until 54 us

vdd vdd_src 0 pwl(0 0 1u {vdd})
rdd vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 6u 0 6.001u {vdd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0)
rstart start_src start 1k
rload load 0 1k
rci5 ci5 0 1k
rci4 ci4 0 1k
rci3 ci3 0 1k
rci2 ci2 0 1k
rci1 ci1 0 1k
rci0 ci0 0 1k

xlogic vdd 0 clk rst_n start load ci5 ci4 ci3 ci2 ci1 ci0 dec trim zero code5 code4 code3 code2 code1 code0 done pd trim_logic

.control
save v(out) v(vref) v(done) v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 54u 0 20n
let high = v(vdd)[length(v(vdd)) - 1]
let bits = (v(code5) gt high / 2) * 32 + (v(code4) gt high / 2) * 16 + (v(code3) gt high / 2) * 8 + (v(code2) gt high / 2) * 4 + (v(code1) gt high / 2) * 2 + (v(code0) gt high / 2)
let code_found = bits[length(bits) - 1]
let done_found = v(done)[length(v(done)) - 1] gt high / 2
let offset = v(out) - v(vref)
meas tran offset_end avg offset from=53u to=54u
let residual_mv = offset_end * 1e3
echo "code_found = $&code_found"
echo "done_found = $&done_found"
echo "residual_mv = $&residual_mv"
.endc
