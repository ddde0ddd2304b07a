spelt_whip ac: gain from the whip EMF, normal mode
.include normal.inc
.include code_reset.inc

* whip: EMF behind 8 pF
vemf emf 0 dc 0 ac 1
cwhip emf inn 8p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k
.include wiring.inc

.control
ac dec 100 10k 1g
let gain = db(v(out))
meas ac gain_1mhz_db find gain at=1e6
meas ac gain_max max gain from=150e3 to=10e6
meas ac gain_min min gain from=150e3 to=10e6
meas ac gain_30mhz find gain at=30e6
let flat = max(gain_max - gain_1mhz_db, gain_1mhz_db - gain_min)
let rel30 = gain_30mhz - gain_1mhz_db
echo "flat_dev_db = $&flat"
echo "rel_30mhz_db = $&rel30"
let drop = gain - gain_1mhz_db + 3
meas ac f3db when drop=0 fall=1 from=1e6
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
wrdata ac_gain.txt gain
.endc
