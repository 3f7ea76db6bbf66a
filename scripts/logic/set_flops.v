// Set flip-flop map

// Map a set flop onto a reset flop that stores the inverse. The output comes
// from Q_N, so no inverter sits between the flop and the switch drivers.
module \$_DFF_PN1_ (input D, input C, input R, output Q);
    wire stored;
    wire unused_q;

    \$_NOT_ invert (.A(D), .Y(stored));
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(stored), .RESET_B(R), .Q(unused_q), .Q_N(Q));
endmodule
