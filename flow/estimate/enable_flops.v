// Enabled flops with a reset as an inverting multiplexer, a flop holding the inverse and an inverter.
module \$_DFFE_PN0P_ (input D, C, R, E, output Q);
    wire next_n, kept;
    sky130_fd_sc_hd__mux2i_1 mux (.A0(Q), .A1(D), .S(E), .Y(next_n));
    sky130_fd_sc_hd__dfstp_1 _TECHMAP_REPLACE_ (.D(next_n), .CLK(C), .SET_B(R), .Q(kept));
    sky130_fd_sc_hd__inv_1 out (.A(kept), .Y(Q));
endmodule

module \$_DFFE_PN1P_ (input D, C, R, E, output Q);
    wire next_n, kept;
    sky130_fd_sc_hd__mux2i_1 mux (.A0(Q), .A1(D), .S(E), .Y(next_n));
    sky130_fd_sc_hd__dfrtp_1 _TECHMAP_REPLACE_ (.D(next_n), .CLK(C), .RESET_B(R), .Q(kept));
    sky130_fd_sc_hd__inv_1 out (.A(kept), .Y(Q));
endmodule

module \$_DFFE_PN0N_ (input D, C, R, E, output Q);
    wire next_n, kept;
    sky130_fd_sc_hd__mux2i_1 mux (.A0(D), .A1(Q), .S(E), .Y(next_n));
    sky130_fd_sc_hd__dfstp_1 _TECHMAP_REPLACE_ (.D(next_n), .CLK(C), .SET_B(R), .Q(kept));
    sky130_fd_sc_hd__inv_1 out (.A(kept), .Y(Q));
endmodule

module \$_DFFE_PN1N_ (input D, C, R, E, output Q);
    wire next_n, kept;
    sky130_fd_sc_hd__mux2i_1 mux (.A0(D), .A1(Q), .S(E), .Y(next_n));
    sky130_fd_sc_hd__dfrtp_1 _TECHMAP_REPLACE_ (.D(next_n), .CLK(C), .RESET_B(R), .Q(kept));
    sky130_fd_sc_hd__inv_1 out (.A(kept), .Y(Q));
endmodule
