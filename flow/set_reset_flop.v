// Set-reset flop on sky130hd with Q_N open
module \$_DFFSR_PNN_ (input C, S, R, D, output Q);
  sky130_fd_sc_hd__dfbbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SET_B(S), .RESET_B(R), .Q(Q), .Q_N());
endmodule
