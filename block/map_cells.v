// Yosys techmap onto the library's logic cells.  abc cannot map onto a library that is
// not logically complete (it asserts), so every generic gate is mapped here.
module \$_NOT_ (input A, output Y);
    egret_sc__inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

// Y = S ? B : A
module \$_MUX_ (input A, input B, input S, output Y);
    egret_sc__mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

// Y = E ? A : z, from the inverting tri-state driver and an inverter before it.
module \$_TBUF_ (input A, input E, output Y);
    wire an;
    egret_sc__inv_1 inv (.A(A), .Y(an));
    egret_sc__einvp_1 _TECHMAP_REPLACE_ (.A(an), .TE(E), .Z(Y));
endmodule
