spelt_whip lowband: a 50 mV EMF tone at 150 kHz, output mean and harmonics
.include normal.inc
.include code_reset.inc

* whip: EMF behind 8 pF, quiet for 10 us, then the tone
vemf emf 0 dc 0 sin(0 50m 150k 10u)
cwhip emf inn 8p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k
.include wiring.inc

* Quiet mean over 3.33-10 us. The tone's switch-on leaves a DC term that decays with Rf Cf (about 4 us,
* 6 at res high and cold), so the tone window starts 40 us later and holds four whole cycles.
.control
tran 10n 76.67u 0 20n
linearize v(out) v(vref)
let swing = v(out) - v(vref)
wrdata lowband_out.txt swing
.endc
