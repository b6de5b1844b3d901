// egret_sc__inv_1: written by egret/views/verilog.py, do not edit.
`ifndef EGRET_SC__INV_1_V
`define EGRET_SC__INV_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module egret_sc__inv_1 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
    ,
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);
    assign Y = ~A;
    // (rise, fall) ns: tt_025C_1v80 Liberty at input slew 0.05 ns, load 0.005 pF
    specify
        (A => Y) = (0.082, 0.049);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
`endif  // EGRET_SC__INV_1_V
