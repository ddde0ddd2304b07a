spelt_whip dac: output offset against trim code in normal mode
.include normal.inc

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

* whip at rest
vemf emf 0 dc 0
cwhip emf inn 8p

xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k
.include wiring.inc

* Out sits at vref plus the input offset, because Rf closes the DC loop around a unity-gain follower.
.control
dc vcode 0 63 1
let offset = (v(out) - v(vref)) * 1e3
let centre = (offset[31] + offset[32]) / 2
let range_pos_mv = offset[63] - centre
let range_neg_mv = centre - offset[0]
let mean_step = (offset[63] - offset[0]) / 63
let steps = offset[1,63] - offset[0,62]
let min_step_lsb = vecmin(steps) / mean_step
let centre_step_lsb = (offset[32] - offset[31]) / mean_step
let offset_untrimmed_mv = centre
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "min_step_lsb = $&min_step_lsb"
echo "centre_step_lsb = $&centre_step_lsb"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "lsb_mv = $&mean_step"
wrdata dac_offset.txt offset
.endc
