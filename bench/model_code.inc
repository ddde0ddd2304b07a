* model, offset against code in normal mode, and the trim-mode shift at the centre codes

* code pins from one swept source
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

vemf emf 0 dc 0
cwhip emf inn 8p
xdut vdd 0 inn out vref clk trim zero code5 code4 code3 code2 code1 code0 dec pd spelt_whip_wired
rpd pd 0 1k

.control
set num_threads=1
* normal mode at the end and centre codes
op
let high = v(vdd)
set high = "$&high"
let offset = v(out) - v(vref)
set normal0 = "$&offset"
alter vcode dc = 63
op
let offset = v(out) - v(vref)
set normal63 = "$&offset"
alter vcode dc = 31
op
let offset = v(out) - v(vref)
set normal31 = "$&offset"
alter vcode dc = 32
op
let offset = v(out) - v(vref)
set normal32 = "$&offset"

* trim settle mode at the centre codes
alter vtrim dc = $high
alter vzero dc = $high
op
let offset = v(out) - v(vref)
set trim32 = "$&offset"
alter vcode dc = 31
op
let offset = v(out) - v(vref)
set trim31 = "$&offset"

let vos_v = ($normal31 + $normal32) / 2
let lsb_v = ($normal63 - $normal0) / 63
let shift_lsb = ($normal31 - $trim31 + $normal32 - $trim32) / 2 / lsb_v
echo "vos_v = $&vos_v"
echo "lsb_v = $&lsb_v"
echo "shift_lsb = $&shift_lsb"
.endc
