* tester and supply for the whole-circuit benches

* supply ramp 0 to 1 us, reference divider
vdd vdd_src 0 pwl(0 0 1u {vdd})
rdd vdd_src vdd 1
rref1 vdd vref 20k
rref2 vref 0 20k

* tester: clock at 1 MHz with 1 ns edges, reset released at 6 us, start taken at the edge of 7.5 us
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
