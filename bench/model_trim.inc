* model, trim mode in time: the follower's settling and the open-loop integration rate

vdd vdd 0 {vdd}
rref1 vdd vref 20k
rref2 vref 0 20k
vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p
rclk clk 0 50

* trim high, zero low from 1 to 1.8 us
vtrim trim_src 0 {vdd}
rtrim trim_src trim 1k
vzero zero_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 1.8u 0 1.801u {vdd})
rzero zero_src zero 1k

* Overdrive in series with the op-amp's inp, in mV, with the settled follower offset taken out first
.param null = 0
vstep step 0 pwl(0 0 0.3u 0 0.301u 2)
bodrive inp vref v = v(step) * 1e-3 - {null}

xbias vdd 0 nbias ncas pbias pcas pd sw_bias
xamp vdd 0 inp inn out ncas pbias pcas foldp foldn pd sw_opamp
xfb vdd 0 out inn vref trim zero pd sw_dcfb
rpd pd 0 1k
xdac vdd 0 nbias ncas trim code5 code4 code3 code2 code1 code0 foldp foldn sw_trimdac
xlatch vdd 0 clk trim out vref dec sw_latch
xwiring 0 inn out foldp foldn sw_wiring

.control
set num_threads=1
op
let settled = v(out) - v(vref)
alterparam null = $&settled
reset
tran 1n 2.8u 0 5n
let swing = (v(out) - v(vref)) * 1e3

* open loop: the ramp from 20 to 100 mV on 2 mV
meas tran ramp_from when swing = 20 rise = 1 from = 1.001u to = 1.8u
meas tran ramp_to when swing = 100 rise = 1 from = 1.001u to = 1.8u
let tau_integrate_s = 2 * (ramp_to - ramp_from) / 80
echo "tau_integrate_s = $&tau_integrate_s"

* follower: Cf drains through the reset path, from 100 mV to 1/e of the way to the 2 mV it settles at
meas tran decay_from when swing = 100 fall = 1 from = 1.801u to = 2.8u
meas tran decay_to when swing = 38.052 fall = 1 from = 1.801u to = 2.8u
let tau_follow_s = decay_to - decay_from
echo "tau_follow_s = $&tau_follow_s"
.endc
