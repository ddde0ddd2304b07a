spelt_whip macro ac: gain from the whip EMF on the extracted macro, normal mode
.include normal.inc
.include code_reset.inc

* whip: EMF behind 8 pF
vemf emf 0 dc 0 ac 1
cwhip emf inn 8p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip
rpd pd 0 1k

.control
ac dec 100 10k 1g
let gain = db(v(out))
meas ac gain_1mhz_db find gain at=1e6
.endc
