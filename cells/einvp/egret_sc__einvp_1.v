// egret_sc__einvp_1: written by egret/views/verilog.py, do not edit.
`ifndef EGRET_SC__EINVP_1_V
`define EGRET_SC__EINVP_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module egret_sc__einvp_1 (
    output Z,
    input  A,
    input  TE
`ifdef USE_POWER_PINS
    ,
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);
    assign Z = ~TE ? 1'bz : ~A;
    // (rise, fall) ns: tt_025C_1v80 Liberty at input slew 0.05 ns, load 0.005 pF
    // six delays (01, 10, 0z, z1, 1z, z0): enable rise, enable fall, disable 0->z, enable rise, disable 1->z, enable fall
    specify
        (A => Z) = (0.140, 0.070);
        (TE => Z) = (0.166, 0.074, 0.002, 0.166, 0.063, 0.074);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
`endif  // EGRET_SC__EINVP_1_V
