// Pendith flip-flop map

// Names stay unescaped, because the flow reads the cell types to legalise
// from the module lines of this file.
module $_DFF_PN0_ (input D, input C, input R, output Q);
    sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .Q(Q));
endmodule

// Map a set flip-flop onto a reset flip-flop that stores the inverse, with
// the output taken from Q_N.
module $_DFF_PN1_ (input D, input C, input R, output Q);
    wire stored;
    wire unused_q;

    $_NOT_ invert (.A(D), .Y(stored));
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(stored), .RESET_B(R), .Q(unused_q), .Q_N(Q));
endmodule
