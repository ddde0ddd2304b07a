* model, closed-loop gain from the EMF up to 2 MHz: the 1 MHz gain and the Rf Cf corner

vemf emf 0 dc 0 ac 1
cwhip emf inn 8p
xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k

.control
set num_threads=1
ac dec 20 1e3 2e6
let gain = db(v(out))
meas ac gain_1mhz_db find gain at=1e6
let drop = gain - gain_1mhz_db + 3
meas ac f_low_hz when drop=0 rise=1
.endc
