* supply ramp 0 to 1 us, reference divider
vdd vdd_src 0 pwl(0 0 1u {vdd})
rdd vdd_src vdd 1
rref1 vdd vref 20k
rref2 vref 0 20k

* logic pins at rest (trim idle)
rtrim trim 0 1k
rzero zero 0 1k
rclk clk 0 50
.include code_reset.inc

* whip at rest, mixer input
vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k

* Read at the end of a transient from the supply ramp, so the start-up is the one the macro takes.
* TAIL is the tail's instance in the netlist, filled in by measure/headroom.py.
.control
save v(xdut.xamp.tail) @m.xdut.xamp.TAIL[vdsat]
tran 5n 10u 0 20n
let last = length(v(xdut.xamp.tail)) - 1
let tail_vds_mv = v(xdut.xamp.tail)[last] * 1e3
let tail_vdsat_mv = abs(@m.xdut.xamp.TAIL[vdsat][last]) * 1e3
echo "tail_vds_mv = $&tail_vds_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
.endc
