* Trim search logic for the benches, on Icarus through d_cosim

* The bridges are referenced to ground, so vss must be the bench's ground. Icarus runs once for each
* ngspice session, so a deck can hold one instance and one transient, and no reset or second run.
* pd is the macro's own pd net and goes straight to the bridge, with no buffer, so that a mismatch sample
* draws the same devices as before.

.subckt trim_logic vdd vss clk rst_n start load ci5 ci4 ci3 ci2 ci1 ci0 dec trim zero c5 c4 c3 c2 c1 c0 done pd

* Inputs at half supply
ainputs [clk rst_n start load ci5 ci4 ci3 ci2 ci1 ci0 dec_in pd]
+ [d_clk d_rst_n d_start d_load d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_dec d_pd] trim_logic_in
.model trim_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Icarus takes the ports in declaration order, each vector MSB first
alogic [d_clk d_rst_n d_start d_load d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_dec d_pd]
+ [d_trim d_zero d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done] trim_logic_search
.model trim_logic_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_search.vvp"] delay=300p

* Flip-flop outputs
aoutputs [d_trim d_zero d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done]
+ [q_trim q_zero q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 q_done] trim_logic_out
.model trim_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Output drivers
xbuf_trim q_trim vss vss vdd vdd trim sky130_fd_sc_hd__buf_2
xbuf_zero q_zero vss vss vdd vdd zero sky130_fd_sc_hd__buf_2
xbuf_c5 q_c5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuf_c4 q_c4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf_c3 q_c3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf_c2 q_c2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf_c1 q_c1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf_c0 q_c0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf_done q_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2

* dec arrives through a kit buffer, so the latch drives a real gate input. It comes last, here and in
* trim_hold, so that a mismatch sample draws the other devices as before.
xbuf_dec dec vss vss vdd vdd dec_in sky130_fd_sc_hd__buf_2

.ends trim_logic
