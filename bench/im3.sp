spelt_whip im3: two 50 mV EMF tones at 9.9 and 10.1 MHz
.include normal.inc
.include code_reset.inc

* whip: EMF behind 8 pF
vemf emf 0 dc 0 sin(0 50m 9.9meg) 
vemf2 emf2 emf dc 0 sin(0 50m 10.1meg)
cwhip emf2 inn 8p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k
.include wiring.inc

* 2 us to settle, then a 10 us window that holds whole cycles of both tones and their products
.control
tran 1n 12u 0 1n
linearize v(out)
wrdata im3_out.txt v(out)
.endc
