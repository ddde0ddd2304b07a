Trim logic smoke test: one search with set decisions, then a load

.include bench/trim_logic.inc

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Clock at 1 MHz, rising edges at 0.5 us + k us
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 50

* Reset released at 1 us, start taken at the edge of 2.5 us, load at the edge of 31.5 us
vrst rst_source 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 1.8u 0 1.801u {vdd} 2.8u {vdd} 2.801u 0)
rstart start_source start 1k
vload load_source 0 pwl(0 0 31u 0 31.001u {vdd} 32u {vdd} 32.001u 0)
rload load_source load 1k

* Stored code 000111
rci5 ci5 vss 1k
rci4 ci4 vss 1k
rci3 ci3 vss 1k
rci2 ci2 vdd 1k
rci1 ci1 vdd 1k
rci0 ci0 vdd 1k

* Bit k is decided at the edge of 6.5 us + 4 us (5 - k). Decisions 0 1 0 0 1 1 from bit 5 down give 101100.
vdec dec_source 0 pwl(0 0 7u 0 7.01u {vdd} 11u {vdd} 11.01u 0 19u 0 19.01u {vdd} 27u {vdd} 27.01u 0)
rdec dec_source dec 1k

xlogic vdd vss clk rst_n start load ci5 ci4 ci3 ci2 ci1 ci0 dec trim zero c5 c4 c3 c2 c1 c0 done vss trim_logic

* Loads of the DAC switches and the feedback gates
cc5 c5 vss 5f
cc4 c4 vss 5f
cc3 c3 vss 5f
cc2 c2 vss 5f
cc1 c1 vss 5f
cc0 c0 vss 5f
ctrim trim vss 20f
czero zero vss 20f
cdone done vss 5f

.tran 2n 34u

* Reset state, first trial, result and loaded code
.meas tran code5_reset find v(c5) at=2u
.meas tran code4_reset find v(c4) at=2u
.meas tran code0_reset find v(c0) at=2u
.meas tran done_reset find v(done) at=2u
.meas tran trim_first find v(trim) at=3u
.meas tran zero_first find v(zero) at=3u
.meas tran zero_settle find v(zero) at=4u
.meas tran code5_first find v(c5) at=3u
.meas tran code4_first find v(c4) at=3u
.meas tran code0_first find v(c0) at=3u
.meas tran bit5 find v(c5) at=30u
.meas tran bit4 find v(c4) at=30u
.meas tran bit3 find v(c3) at=30u
.meas tran bit2 find v(c2) at=30u
.meas tran bit1 find v(c1) at=30u
.meas tran bit0 find v(c0) at=30u
.meas tran trim_end find v(trim) at=30u
.meas tran done_end find v(done) at=30u
.meas tran load5 find v(c5) at=33u
.meas tran load4 find v(c4) at=33u
.meas tran load3 find v(c3) at=33u
.meas tran load2 find v(c2) at=33u
.meas tran load1 find v(c1) at=33u
.meas tran load0 find v(c0) at=33u
.meas tran supply find v(vdd) at=30u

* Codes from the bit levels
.meas tran code_reset param='32 * (code5_reset > supply / 2) + 16 * (code4_reset > supply / 2) + (code0_reset > supply / 2)'
.meas tran code_first param='32 * (code5_first > supply / 2) + 16 * (code4_first > supply / 2) + (code0_first > supply / 2)'
.meas tran code_final param='32 * (bit5 > supply / 2) + 16 * (bit4 > supply / 2) + 8 * (bit3 > supply / 2) + 4 * (bit2 > supply / 2) + 2 * (bit1 > supply / 2) + (bit0 > supply / 2)'
.meas tran done_final param='done_end > supply / 2'
.meas tran code_loaded param='32 * (load5 > supply / 2) + 16 * (load4 > supply / 2) + 8 * (load3 > supply / 2) + 4 * (load2 > supply / 2) + 2 * (load1 > supply / 2) + (load0 > supply / 2)'

* Codes are compared with a margin because a sum of measures can miss an integer by 1e-15
.meas tran errors param='(abs(code_reset - 32) > 0.5) + (done_reset > supply / 2) + (trim_first < supply / 2) + (zero_first < supply / 2)
+ + (zero_settle > supply / 2) + (abs(code_first - 32) > 0.5) + (abs(code_final - 44) > 0.5) + (trim_end > supply / 2) + (done_final < 0.5)
+ + (abs(code_loaded - 7) > 0.5)'

.end
