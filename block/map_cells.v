// Yosys techmap: the only logic gate of the library.  abc cannot map onto an
// inverter-only Liberty (it asserts on a logically incomplete library).
module \$_NOT_ (input A, output Y);
    egret_sc__inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
