spelt_whip stb: loop gain at the op-amp output by Tian's probe, normal and follower modes
.include normal.inc
.include code_reset.inc

* whip at rest
vemf emf 0 dc 0
cwhip emf inn 8p

* The blocks are wired as in spelt_whip, with the probe between the op-amp and out.
xbias vdd 0 nbias ncas pbias pcas pd sw_bias
xamp vdd 0 vref inn amp_out ncas pbias pcas foldp foldn pd sw_opamp
vprobe amp_out out dc 0 ac 0
iprobe 0 out dc 0 ac 0
xfb vdd 0 out inn vref trim zero pd sw_dcfb
rpd pd 0 1k
xdac vdd 0 nbias ncas trim code5 code4 code3 code2 code1 code0 foldp foldn sw_trimdac
xlatch vdd 0 clk trim out vref dec sw_latch
xwiring 0 inn out foldp foldn sw_wiring
.include wiring.inc

* Return ratio of the negative-feedback loop: rr = -1/(1 - 1/d), with
* d = 2(i1 v2 - v1 i2) - v1 - i2 from a voltage run (1) and a current run (2).
.control
op
let high = v(vdd)
set high = "$&high"

* normal mode
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 10k 3g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10k 3g
let d = 2 * (ac1.i(vprobe) * ac2.v(out) - ac1.v(out) * ac2.i(vprobe)) - ac1.v(out) - ac2.i(vprobe)
let rr = -1 / (1 - 1 / d)
let rr_db = db(rr)
let rr_deg = 180 / pi * cph(rr)
meas ac crossover when rr_db = 0 fall = 1
meas ac phase find rr_deg at = crossover
let pm_deg = 180 + phase
let crossover_mhz = crossover / 1e6
echo "pm_deg = $&pm_deg"
echo "pm_normal_deg = $&pm_deg"
echo "crossover_normal_mhz = $&crossover_mhz"

* follower mode (trim settle: Rf open, out to inn through the reset gate)
alter vtrim dc = $high
alter vzero dc = $high

alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 10k 3g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10k 3g
let d = 2 * (ac3.i(vprobe) * ac4.v(out) - ac3.v(out) * ac4.i(vprobe)) - ac3.v(out) - ac4.i(vprobe)
let rr = -1 / (1 - 1 / d)
let rr_db = db(rr)
let rr_deg = 180 / pi * cph(rr)
meas ac crossover when rr_db = 0 fall = 1
meas ac phase find rr_deg at = crossover
let pm_deg = 180 + phase
let crossover_mhz = crossover / 1e6
echo "pm_deg = $&pm_deg"
echo "pm_follower_deg = $&pm_deg"
echo "crossover_follower_mhz = $&crossover_mhz"
.endc
