spelt_whip power: supply power in normal mode with the trim idle
.include normal.inc
.include code_reset.inc

* whip at rest
vemf emf 0 dc 0
cwhip emf inn 8p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k
.include wiring.inc

* The reference divider is the testbench's, so its current is taken out of the supply figure.
.control
tran 10n 20u
let supply = -i(vdd) - (v(vdd) - v(vref))/20k
let watts = v(vdd) * supply
meas tran power avg watts from=10u to=20u
let p_mw = power * 1e3
echo "p_mw = $&p_mw"
.endc
