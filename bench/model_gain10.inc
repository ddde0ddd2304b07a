* model, the transistors' gain from the EMF at 10 MHz

vemf emf 0 dc 0 ac 1
cwhip emf inn 8p
xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k

.control
set num_threads=1
ac lin 1 10e6 10e6
let transistor_gain_10mhz_db = db(v(out))
echo "transistor_gain_10mhz_db = $&transistor_gain_10mhz_db"
.endc
