* drift, part 1: the search at 27 C and 1.8 V, then 20 us in normal mode

vdd vdd_src 0 pwl(0 0 1u {vdd})
rdd vdd_src vdd 1
rref1 vdd vref 20k
rref2 vref 0 20k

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

vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p

xlogic vdd 0 clk rst_n start load ci5 ci4 ci3 ci2 ci1 ci0 dec trim zero code5 code4 code3 code2 code1 code0 done pd trim_logic
xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k

.control
save v(out) v(vref) v(done) v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 54u 0 20n
meas tran done_at when v(done) = 0.9 rise = 1
let high = v(vdd)[length(v(vdd)) - 1]
let bits = (v(code5) gt high / 2) * 32 + (v(code4) gt high / 2) * 16 + (v(code3) gt high / 2) * 8 + (v(code2) gt high / 2) * 4 + (v(code1) gt high / 2) * 2 + (v(code0) gt high / 2)
let code_found = bits[length(bits) - 1]
let offset = v(out) - v(vref)
meas tran offset_end avg offset from=53u to=54u
let offset_search_mv = offset_end * 1e3
echo "code_found = $&code_found"
echo "offset_search_mv = $&offset_search_mv"
.endc
