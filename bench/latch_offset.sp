sw_latch latch_offset: input offset from a slow ramp of inp across vref

vgnd vss 0 0
vdd vdd vss {vdd}

* vref from a stiff source through 200 ohm
vref ref vss {vdd/2}
rref ref inn 200

* amplifier output: 10 mV over 200 clock cycles, 200 ohm, 2 pF of mixer
vramp amp vss pwl(0 {vdd/2 - 5m} 200u {vdd/2 + 5m})
ramp amp inp 200
cout inp vss 2p

* clock at 1 MHz, rising at 0.5 us + k us, enable held high
vclk clk_src vss pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 50
ven en vss {vdd}

xdut vdd vss clk en inp inn q sw_latch

* trim logic input
xlp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xln qload q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The waveforms are put on a 50 ns grid and read by index, so no measure can fail. Edge k is
* at point 10 + 20 k and q is read at point 29 + 20 k, just before the clock falls.
.control
save vdd q inp inn
tran 50n 200.5u
linearize vdd q inp inn
let vhalf = v(vdd)[0]/2
let first = -1
let reversals = 0
let k = 0
while k lt 200
  let sample = 29 + 20*k
  let high = v(q)[sample] gt vhalf
  if first lt 0
    if high
      let first = k
    end
  else
    if high eq 0
      let reversals = reversals + 1
    end
  end
  let k = k + 1
end

* When q is high from the first cycle or never goes high, the offset lies outside the ramp, and
* 99 is printed so that the row fails. The signed figure is positive when q sets with inp above inn.
let offset_mv = 99
let offset_signed_mv = 99
if first gt 0
  let edge = 10 + 20*first
  let offset_signed_mv = (v(inp)[edge] - v(inn)[edge])*1e3
  let offset_mv = abs(offset_signed_mv)
end
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "reversals = $&reversals"
.endc

.end
