// egret_sc__acff_1: written by egret/views/verilog.py, do not edit.
`ifndef EGRET_SC__ACFF_1_V
`define EGRET_SC__ACFF_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module egret_sc__acff_1 (
    output Q,
    input  CLK,
    input  D
`ifdef USE_POWER_PINS
    ,
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);
    // ns: tt_025C_1v80 Liberty at CLK and D slew 0.05 ns, Q load 0.005 pF
    specparam setup_rise = 0.215,
        setup_fall = 0.675,
        hold_rise = -0.085,
        hold_fall = -0.117,
        width_high = 0.156,
        width_low = 0.670;
    reg IQ, notifier;
    buf (Q, IQ);
`ifndef SYNTHESIS
    // Icarus parses the timing checks but does not run them: this block does, with their
    // specparams.  A D change dt after a CLK rise (dt < 0: before it) violates while
    // -setup < dt < hold; D's last 4 changes are kept for the rise.  The rise samples D
    // as it was before the changes it has not yet seen: a change is seen lag after it
    // happens (the delayed signals of negative timing checks).
    integer k;
    reg viol, done, sample, D_was;
    reg [3:0] was, now;                    // newest first
    real t_D [0:3];
    real t_clk_rise, t_clk_fall;
    function violates(input real dt, input rise);
        violates = rise ? dt > -setup_rise && dt < hold_rise : dt > -setup_fall && dt < hold_fall;
    endfunction
    function real lag(input rise);             // the middle of the window, at least 0
        begin
            lag = rise ? setup_rise - hold_rise : setup_fall - hold_fall;
            lag = lag > 0.0 ? lag / 2 : 0.0;
        end
    endfunction
    function unseen(input real dt, input rise);
        unseen = dt + lag(rise) >= 0.0;
    endfunction
    initial begin
        notifier = 1'b0;
        t_clk_rise = -1.0e9;
        t_clk_fall = -1.0e9;
        for (k = 0; k < 4; k = k + 1) t_D[k] = -1.0e9;
    end
    always @(D) begin
        for (k = 3; k > 0; k = k - 1) begin
            t_D[k] = t_D[k - 1];
            was[k] = was[k - 1];
            now[k] = now[k - 1];
        end
        t_D[0] = $realtime;
        was[0] = D_was;
        now[0] = D;
        D_was = D;
        if (violates($realtime - t_clk_rise, D === 1'b1)) notifier = ~notifier;
    end
    always @(posedge CLK) begin
        viol = $realtime - t_clk_fall < width_low;
        sample = D;
        done = 1'b0;
        for (k = 0; k < 4; k = k + 1) begin
            viol = viol | violates(t_D[k] - $realtime, now[k] === 1'b1);
            done = done | !unseen(t_D[k] - $realtime, now[k] === 1'b1);
            if (!done) sample = was[k];
        end
        if (viol) notifier = ~notifier;
        t_clk_rise = $realtime;
        IQ <= sample;
    end
    always @(negedge CLK) begin
        if ($realtime - t_clk_rise < width_high) notifier = ~notifier;
        t_clk_fall = $realtime;
    end
    // a violation makes Q x, after the capture of its own CLK rise
    always @(notifier) IQ <= 1'bx;
`endif
    specify
        (posedge CLK => (Q +: D)) = (0.223, 0.152);
        $setuphold(posedge CLK, posedge D, setup_rise, hold_rise, notifier);
        $setuphold(posedge CLK, negedge D, setup_fall, hold_fall, notifier);
        $width(posedge CLK, width_high, 0, notifier);
        $width(negedge CLK, width_low, 0, notifier);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
`endif  // EGRET_SC__ACFF_1_V
