sw_trimdac dac_steps: foldp minus foldn current against code, with both folding nodes held

vdd vdd 0 {vdd}

* folding nodes held where the op-amp keeps them, scaled with the supply
vfoldp foldp 0 {1.45 * vdd / 1.8}
vfoldn foldn 0 {1.45 * vdd / 1.8}

* normal mode
vtrim trim_src 0 0
rtrim trim_src trim 1k

* code pins from one swept source: code = v(code_sweep)
vcode code_sweep 0 0
bcode5 code5_src 0 v = v(vdd) * floor(v(code_sweep) / 32 + 0.01)
bcode4 code4_src 0 v = v(vdd) * (floor(v(code_sweep) / 16 + 0.01) - 2 * floor(v(code_sweep) / 32 + 0.01))
bcode3 code3_src 0 v = v(vdd) * (floor(v(code_sweep) / 8 + 0.01) - 2 * floor(v(code_sweep) / 16 + 0.01))
bcode2 code2_src 0 v = v(vdd) * (floor(v(code_sweep) / 4 + 0.01) - 2 * floor(v(code_sweep) / 8 + 0.01))
bcode1 code1_src 0 v = v(vdd) * (floor(v(code_sweep) / 2 + 0.01) - 2 * floor(v(code_sweep) / 4 + 0.01))
bcode0 code0_src 0 v = v(vdd) * (floor(v(code_sweep) + 0.01) - 2 * floor(v(code_sweep) / 2 + 0.01))
rcode5 code5_src code5 1k
rcode4 code4_src code4 1k
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

xbias vdd 0 nbias ncas pbias pcas pd sw_bias
rpd pd 0 1k
.include ../spice/sw_bias.spice

xdut vdd 0 nbias ncas trim code5 code4 code3 code2 code1 code0 foldp foldn sw_trimdac

* A source's current flows from its positive node through it, so the current the DAC sinks is -i().
.control
dc vcode 0 63 1
let diff_ua = (i(vfoldn) - i(vfoldp)) * 1e6
let mean_step = (diff_ua[63] - diff_ua[0]) / 63
let steps = diff_ua[1,63] - diff_ua[0,62]
let min_step_lsb = vecmin(steps) / mean_step
let max_step_lsb = vecmax(steps) / mean_step
echo "min_step_lsb = $&min_step_lsb"
echo "max_step_lsb = $&max_step_lsb"
echo "lsb_ua = $&mean_step"
.endc
