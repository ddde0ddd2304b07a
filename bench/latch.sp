sw_latch decisions, hold, kickback and supply charge

* supplies
* The latch has its own source so that its charge per decision can be read apart from the bench.
vgnd vss 0 0
vdd vdd vss {vdd}
vdut vdd_dut vss {vdd}

* vref, two 20 kohm on vdd with 20 pF
xrtop vdd inn vss sky130_fd_pr__res_high_po w=1 l=62
xrbot inn vss vss sky130_fd_pr__res_high_po w=1 l=62
xcv1 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcv2 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcv3 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcv4 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* amplifier output: overdrive on vref, 200 ohm, 2 pF of mixer
* The overdrive rides on a 100 us average of inn, so it stays exact whatever the divider's
* own error or mismatch, while the kickback still reaches inn alone.
rtrack inn track 10meg
ctrack track vss 10p
vod od vss pwl(
+ 0 {1.2-vdd/2}
+ 1.2u {1.2-vdd/2} 1.21u -1m
+ 2.2u -1m 2.21u 1m
+ 3.2u 1m 3.21u -0.2m
+ 4.2u -0.2m 4.21u 0.2m
+ 5.2u 0.2m 5.21u {0.6-vdd/2}
+ 6.2u {0.6-vdd/2} 6.21u 1m
+ 7.2u 1m 7.21u -1m
+ 8.2u -1m 8.21u 50m
+ 10.2u 50m 10.21u 0.2m
+ 11.2u 0.2m 11.21u -1m)
bamp amp vss v = v(track) + v(od)
ramp amp inp 200
xcl inp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* clock and enable
vclk clk_src vss pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 50
ven en_src vss pwl(0 0 0.1u 0 0.101u {vdd} 8.2u {vdd} 8.201u 0 10.2u 0 10.201u {vdd})
ren en_src en 1k

xdut vdd_dut vss clk en inp inn q sw_latch

* trim logic input
xlp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xln qload q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
save vdd clk en q inp inn track vdut#branch
tran 0.1n 12.5u

* expected q per cycle; en is low for cycles 8 and 9, so q must hold there
compose expect values 1 0 1 0 1 0 1 0 0 0 1 0
compose enabled values 1 1 1 1 1 1 1 1 0 0 1 1
let supply = v(vdd)[0]
let vhalf = supply/2
let vhigh = 0.9*supply
let vlow = 0.1*supply

* sample q before the falling edge and before the next rising edge
let errors = 0
let tworst = 0
let previous_ok = 0
let k = 0
while k lt 12
  let t_high = (k + 0.95)*1e-6
  let t_low = (k + 1.45)*1e-6
  meas tran q_high find v(q) at=$&t_high
  meas tran q_low find v(q) at=$&t_low
  let want = expect[k]
  let ok = want*(q_high gt vhigh)*(q_low gt vhigh) + (1 - want)*(q_high lt vlow)*(q_low lt vlow)
  let errors = errors + 1 - ok

  * time from the clock pin to q at 90% of its swing, on the cycles that toggle q
  let toggles = 0
  if k gt 0
    let toggles = enabled[k]*abs(expect[k] - expect[k-1])
  end
  if ok*previous_ok*toggles gt 0
    let t_from = (k + 0.45)*1e-6
    if want gt 0
      meas tran t_decide trig v(clk) val=$&vhalf rise=1 td=$&t_from targ v(q) val=$&vhigh rise=1 td=$&t_from
    else
      meas tran t_decide trig v(clk) val=$&vhalf rise=1 td=$&t_from targ v(q) val=$&vlow fall=1 td=$&t_from
    end
    if t_decide gt tworst
      let tworst = t_decide
    end
  end
  let previous_ok = ok
  let k = k + 1
end

* kickback, energy per decision and static current with en low
let kick = vecmax(abs(v(inn) - v(track)))
meas tran i_clocked avg i(vdut) from=1u to=8u
meas tran i_idle_high find i(vdut) at=8.95u
meas tran i_idle_low find i(vdut) at=9.45u
let energy = -i_clocked*supply*1e-6

let t_decide_ns = tworst*1e9
let kick_mv = kick*1e3
let energy_pj = energy*1e12
let i_idle_na = abs(i_idle_high)*1e9
if abs(i_idle_low) gt abs(i_idle_high)
  let i_idle_na = abs(i_idle_low)*1e9
end
echo "errors = $&errors"
echo "t_decide_ns = $&t_decide_ns"
echo "kick_mv = $&kick_mv"
echo "energy_pj = $&energy_pj"
echo "i_idle_na = $&i_idle_na"
.endc

.end
