// egret_sc__mux2_1: written by egret/views/verilog.py, do not edit.
`ifndef EGRET_SC__MUX2_1_V
`define EGRET_SC__MUX2_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module egret_sc__mux2_1 (
    output X,
    input  A0,
    input  A1,
    input  S
`ifdef USE_POWER_PINS
    ,
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);
    assign X = (A0 & ~S) | (A1 & S);
    // (rise, fall) ns: tt_025C_1v80 Liberty at input slew 0.05 ns, load 0.005 pF
    specify
        (A0 => X) = (0.142, 0.203);
        (A1 => X) = (0.157, 0.235);
        if (~A0 & A1) (S => X) = (0.155, 0.233);
        if (A0 & ~A1) (S => X) = (0.188, 0.223);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
`endif  // EGRET_SC__MUX2_1_V
