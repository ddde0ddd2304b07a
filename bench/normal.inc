* normal-mode surroundings of the macro

* supply and reference divider
vdd vdd 0 {vdd}
rref1 vdd vref 20k
rref2 vref 0 20k

* logic pins at rest through 1 kohm (trim idle)
vtrim trim_src 0 0
rtrim trim_src trim 1k
vzero zero_src 0 0
rzero zero_src zero 1k
vclk clk_src 0 0
rclk clk_src clk 50

* mixer input
cload out 0 2p
