spelt_whip trimstep: trim decisions on 0.1 mV after a full push either way

* supply, reference, whip at rest, mixer input
* vref's source impedance is rvref, from a divider of twice that on each side
.param rvref = 10k
vdd vdd 0 {vdd}
rref1 vdd vref {2*rvref}
rref2 vref 0 {2*rvref}
vemf emf 0 dc 0
cwhip emf inn 8p
cload out 0 2p

* clock at 1 MHz, rising edges on whole microseconds
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clk_src clk 50

* trim held high, zero as the logic drives it just after a rising edge, four 8 us rounds of
* settle 1 us, push 2 us, settle 1 us, decide 4 us:
* push low then decide +0.1 mV, push high then -0.1 mV (opposite to the push),
* push low then -0.1 mV, push high then +0.1 mV (the same way as the push)
vtrim trim_src 0 {vdd}
rtrim trim_src trim 1k
vzero zero_src 0 pwl(0 {vdd}
+ 1.002u {vdd} 1.003u 0 3.002u 0 3.003u {vdd} 4.002u {vdd} 4.003u 0 8.002u 0 8.003u {vdd}
+ 9.002u {vdd} 9.003u 0 11.002u 0 11.003u {vdd} 12.002u {vdd} 12.003u 0 16.002u 0 16.003u {vdd}
+ 17.002u {vdd} 17.003u 0 19.002u 0 19.003u {vdd} 20.002u {vdd} 20.003u 0 24.002u 0 24.003u {vdd}
+ 25.002u {vdd} 25.003u 0 27.002u 0 27.003u {vdd} 28.002u {vdd} 28.003u 0)
rzero zero_src zero 1k
.include code_reset.inc

* Overdrive in series with the op-amp's inp, in mV, with the settled follower offset taken out first.
.param null = 0
vstep step 0 pwl(0 0 0.5u 0 0.501u -20 3.5u -20 3.501u 0.1 8.5u 0.1 8.501u 20 11.5u 20 11.501u -0.1
+ 16.5u -0.1 16.501u -20 19.5u -20 19.501u -0.1 24.5u -0.1 24.501u 20 27.5u 20 27.501u 0.1)
bodrive inp vref v = v(step) * 1e-3 - {null}

* the blocks as in spelt_whip, with inp broken out for the overdrive
xbias vdd 0 nbias ncas pbias pcas pd sw_bias
xamp vdd 0 inp inn out ncas pbias pcas foldp foldn pd sw_opamp
xfb vdd 0 out inn vref trim zero pd sw_dcfb
rpd pd 0 1k
xdac vdd 0 nbias ncas trim code5 code4 code3 code2 code1 code0 foldp foldn sw_trimdac
xlatch vdd 0 clk trim out vref dec sw_latch
xwiring 0 inn out foldp foldn sw_wiring
.include wiring.inc

.control
op
let settled = v(out) - v(vref)
let settled_mv = settled * 1e3
echo "follower_offset_mv = $&settled_mv"
alterparam null = $&settled
reset
tran 2n 32u 0 10n
let swing = (v(out) - v(vref)) * 1e3
meas tran up when swing = 20 rise = last from = 4.003u to = 8u
meas tran down when swing = -20 fall = last from = 12.003u to = 16u
meas tran down_same when swing = -20 fall = last from = 20.003u to = 24u
meas tran up_same when swing = 20 rise = last from = 28.003u to = 32u

* the latch's first correct decisions, for reference
meas tran latch_up when v(dec) = 0.8 rise = 1 from = 4.003u to = 8u
meas tran latch_down when v(dec) = 0.8 fall = 1 from = 12.003u to = 16u

let rise_us = (up - 4.003u) * 1e6
let fall_us = (down - 12.003u) * 1e6
let fall_same_us = (down_same - 20.003u) * 1e6
let rise_same_us = (up_same - 28.003u) * 1e6
let t_decide_us = rise_us
if fall_us > t_decide_us
  let t_decide_us = fall_us
end
if fall_same_us > t_decide_us
  let t_decide_us = fall_same_us
end
if rise_same_us > t_decide_us
  let t_decide_us = rise_same_us
end
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "fall_same_us = $&fall_same_us"
echo "rise_same_us = $&rise_same_us"
echo "t_decide_us = $&t_decide_us"
.endc
