* drift, part 2: the found code held, at 27 C and 1.8 V, then at each corner of supply and temperature

vdd vdd 0 {vdd}
rref1 vdd vref 20k
rref2 vref 0 20k
rclk clk 0 50
rrst rst_n 0 1k
rstart start 0 1k
rload load 0 1k
bci5 ci5 0 v = v(vdd) * {bit5}
bci4 ci4 0 v = v(vdd) * {bit4}
bci3 ci3 0 v = v(vdd) * {bit3}
bci2 ci2 0 v = v(vdd) * {bit2}
bci1 ci1 0 v = v(vdd) * {bit1}
bci0 ci0 0 v = v(vdd) * {bit0}

vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p

xlogic vdd 0 clk rst_n start load ci5 ci4 ci3 ci2 ci1 ci0 dec trim zero code5 code4 code3 code2 code1 code0 done pd trim_hold
xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k

.control
op
let offset_27c_1v80_mv = (v(out) - v(vref)) * 1e3
echo "offset_27c_1v80_mv = $&offset_27c_1v80_mv"
option temp = -40
alter vdd dc = 1.62
op
let offset_m40c_1v62_mv = (v(out) - v(vref)) * 1e3
echo "offset_m40c_1v62_mv = $&offset_m40c_1v62_mv"
alter vdd dc = 1.98
op
let offset_m40c_1v98_mv = (v(out) - v(vref)) * 1e3
echo "offset_m40c_1v98_mv = $&offset_m40c_1v98_mv"
option temp = 85
alter vdd dc = 1.62
op
let offset_85c_1v62_mv = (v(out) - v(vref)) * 1e3
echo "offset_85c_1v62_mv = $&offset_85c_1v62_mv"
alter vdd dc = 1.98
op
let offset_85c_1v98_mv = (v(out) - v(vref)) * 1e3
echo "offset_85c_1v98_mv = $&offset_85c_1v98_mv"
.endc
