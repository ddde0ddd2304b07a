* model, feedback factor: out driven at 1 MHz with the op-amp output cut off, inn read

vemf emf 0 dc 0
cwhip emf inn 8p

* The inductor keeps the op-amp in charge of out at DC, and the farad lets the drive take out over at AC.
xbias vdd 0 nbias ncas pbias pcas pd sw_bias
xamp vdd 0 vref inn amp_out ncas pbias pcas foldp foldn pd sw_opamp
lopen amp_out out 1e9
vdrive drive 0 dc 0 ac 1
cdrive drive out 1
xfb vdd 0 out inn vref trim zero pd sw_dcfb
rpd pd 0 1k
xdac vdd 0 nbias ncas trim code5 code4 code3 code2 code1 code0 foldp foldn sw_trimdac
xlatch vdd 0 clk trim out vref dec sw_latch
xwiring 0 inn out foldp foldn sw_wiring

.control
set num_threads=1
ac lin 1 1e6 1e6
let beta = mag(v(inn)) / mag(v(out))
echo "beta = $&beta"
.endc
