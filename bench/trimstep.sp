spelt_whip trimstep: one trim decision on 0.1 mV after the worst previous decision

* supply, reference, whip at rest, mixer input
vdd vdd 0 {vdd}
rref1 vdd vref 20k
rref2 vref 0 20k
vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p

* clock at 1 MHz, rising edges on whole microseconds
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clk_src clk 50

* trim held high, zero as the logic drives it just after a rising edge:
* settle 0-1 us, push low 1-3, settle 3-4, decide +0.1 mV 4-8, settle 8-9, push high 9-11, settle 11-12, decide -0.1 mV 12-16
vtrim trim_src 0 {vdd}
rtrim trim_src trim 1k
vzero zero_src 0 pwl(0 {vdd} 1.002u {vdd} 1.003u 0 3.002u 0 3.003u {vdd} 4.002u {vdd} 4.003u 0
+ 8.002u 0 8.003u {vdd} 9.002u {vdd} 9.003u 0 11.002u 0 11.003u {vdd} 12.002u {vdd} 12.003u 0)
rzero zero_src zero 1k
.include code_reset.inc

* Overdrive in series with the op-amp's inp, in mV, with the settled follower offset taken out first.
.param null = 0
vstep step 0 pwl(0 0 0.5u 0 0.501u -20 3.5u -20 3.501u 0.1 8.5u 0.1 8.501u 20 11.5u 20 11.501u -0.1)
bodrive inp vref v = v(step) * 1e-3 - {null}

* the blocks as in spelt_whip, with inp broken out for the overdrive
xbias vdd 0 nbias ncas pbias pcas sw_bias
xamp vdd 0 inp inn out nbias ncas pbias pcas foldp foldn sw_opamp
xfb vdd 0 out inn vref trim zero sw_dcfb
xdac vdd 0 nbias ncas trim code5 code4 code3 code2 code1 code0 foldp foldn sw_trimdac
xlatch vdd 0 clk trim out vref dec sw_latch
xwiring 0 inn out foldp foldn sw_wiring
.include ../spice/spelt_whip.spice

.control
op
let settled = v(out) - v(vref)
let settled_mv = settled * 1e3
echo "follower_offset_mv = $&settled_mv"
alterparam null = $&settled
reset
tran 2n 16u 0 10n
let swing = (v(out) - v(vref)) * 1e3
meas tran up when swing = 20 rise = last from = 4.003u to = 8u
meas tran down when swing = -20 fall = last from = 12.003u to = 16u
* the latch's first correct decisions, for reference
meas tran latch_up when v(dec) = 0.8 rise = 1 from = 4.003u to = 8u
meas tran latch_down when v(dec) = 0.8 fall = 1 from = 12.003u to = 16u
let rise_us = (up - 4.003u) * 1e6
let fall_us = (down - 12.003u) * 1e6
let t_decide_us = rise_us
if fall_us > t_decide_us
  let t_decide_us = fall_us
end
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "t_decide_us = $&t_decide_us"
.endc
