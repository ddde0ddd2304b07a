spelt_whip macro noise: input noise at 10 MHz referred to the whip EMF, on the extracted macro
.include normal.inc
.include code_reset.inc

* whip: EMF behind 8 pF
vemf emf 0 dc 0 ac 1
cwhip emf inn 8p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip
rpd pd 0 1k

.control
noise v(out) vemf dec 1 10meg 10meg
setplot noise1
let en_10mhz_nv = inoise_spectrum * 1e9
echo "en_10mhz_nv = $&en_10mhz_nv"
.endc
