// Enabled flops as an inverting multiplexer of the inverted next value and the flop's inverted
// output, ahead of a flop with both outputs. A flop that sets holds its register inverted in a
// flop that resets, whose inverted output is the register, since the flops that set are slow.
module \$_DFFE_PN0P_ (input D, C, R, E, output Q);
    wire next_n, held_n, mixed;
    \$_NOT_ invert (.A(D), .Y(next_n));
    sky130_fd_sc_hd__mux2i_1 mux (.A0(held_n), .A1(next_n), .S(E), .Y(mixed));
    sky130_fd_sc_hd__dfrbp_1 _TECHMAP_REPLACE_ (.D(mixed), .CLK(C), .RESET_B(R), .Q(Q), .Q_N(held_n));
endmodule

module \$_DFFE_PN1P_ (input D, C, R, E, output Q);
    wire stored_n, unused;
    sky130_fd_sc_hd__mux2i_1 mux (.A0(Q), .A1(D), .S(E), .Y(stored_n));
    sky130_fd_sc_hd__dfrbp_1 _TECHMAP_REPLACE_ (.D(stored_n), .CLK(C), .RESET_B(R), .Q(unused), .Q_N(Q));
endmodule

module \$_DFFE_PN0N_ (input D, C, R, E, output Q);
    wire next_n, held_n, mixed;
    \$_NOT_ invert (.A(D), .Y(next_n));
    sky130_fd_sc_hd__mux2i_1 mux (.A0(next_n), .A1(held_n), .S(E), .Y(mixed));
    sky130_fd_sc_hd__dfrbp_1 _TECHMAP_REPLACE_ (.D(mixed), .CLK(C), .RESET_B(R), .Q(Q), .Q_N(held_n));
endmodule

module \$_DFFE_PN1N_ (input D, C, R, E, output Q);
    wire stored_n, unused;
    sky130_fd_sc_hd__mux2i_1 mux (.A0(D), .A1(Q), .S(E), .Y(stored_n));
    sky130_fd_sc_hd__dfrbp_1 _TECHMAP_REPLACE_ (.D(stored_n), .CLK(C), .RESET_B(R), .Q(unused), .Q_N(Q));
endmodule

module \$_DFFE_PP_ (input D, C, E, output Q);
    wire next_n, held_n, mixed;
    \$_NOT_ invert (.A(D), .Y(next_n));
    sky130_fd_sc_hd__mux2i_1 mux (.A0(held_n), .A1(next_n), .S(E), .Y(mixed));
    sky130_fd_sc_hd__dfxbp_1 _TECHMAP_REPLACE_ (.D(mixed), .CLK(C), .Q(Q), .Q_N(held_n));
endmodule

module \$_DFFE_PN_ (input D, C, E, output Q);
    wire next_n, held_n, mixed;
    \$_NOT_ invert (.A(D), .Y(next_n));
    sky130_fd_sc_hd__mux2i_1 mux (.A0(next_n), .A1(held_n), .S(E), .Y(mixed));
    sky130_fd_sc_hd__dfxbp_1 _TECHMAP_REPLACE_ (.D(mixed), .CLK(C), .Q(Q), .Q_N(held_n));
endmodule

module \$_DFF_PN1_ (input D, C, R, output Q);
    wire stored_n, unused;
    \$_NOT_ invert (.A(D), .Y(stored_n));
    sky130_fd_sc_hd__dfrbp_1 _TECHMAP_REPLACE_ (.D(stored_n), .CLK(C), .RESET_B(R), .Q(unused), .Q_N(Q));
endmodule
