* Trim logic stood still: its output drivers hold code_in, as after a load

* Same pins and the same drivers, in the same order, as trim_logic, so that a mismatch sample draws
* the same devices in the same order in a deck that holds a code as in one that searched for it.
* pd goes nowhere here, as the held code ignores power-down.
.subckt trim_hold vdd vss clk rst_n start load ci5 ci4 ci3 ci2 ci1 ci0 dec trim zero c5 c4 c3 c2 c1 c0 done pd
xbuf_trim vss vss vss vdd vdd trim sky130_fd_sc_hd__buf_2
xbuf_zero vss vss vss vdd vdd zero sky130_fd_sc_hd__buf_2
xbuf_c5 ci5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuf_c4 ci4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf_c3 ci3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf_c2 ci2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf_c1 ci1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf_c0 ci0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf_done vdd vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbuf_dec dec vss vss vdd vdd dec_in sky130_fd_sc_hd__buf_2
.ends trim_hold
