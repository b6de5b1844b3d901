// Test block for the egret library: four delay lines and a fan-out tree of inverters, and
// four muxes whose outputs drive a tri-state bus.  synth.tcl maps it without logic
// optimisation, which would fold each double inversion; taps of odd and even stages
// become outputs so both edges are timed.
module egret_block (
    input  wire [3:0] a,
    input  wire       f,
    input  wire [3:0] b,       // mux data, selected while s = 0
    input  wire [3:0] c,       // mux data, selected while s = 1
    input  wire       s,
    input  wire       oe,
    output wire [3:0] bus,     // (s ? c : b) while oe = 1, high impedance while oe = 0
    output wire [3:0] odd,     // a[i] inverted 11 times
    output wire [3:0] even,    // a[i] inverted 10 times
    output wire [3:0] mid,     // a[i] inverted 5 times
    output wire [3:0] fan      // f through a 1-2-4 tree: 3 inversions
);
    localparam N = 11;
    genvar i, k;
    generate
        for (i = 0; i < 4; i = i + 1) begin : line
            wire [N:0] s;
            assign s[0] = a[i];
            for (k = 0; k < N; k = k + 1) begin : stage
                assign s[k + 1] = ~s[k];
            end
            assign odd[i]  = s[N];
            assign even[i] = s[N - 1];
            assign mid[i]  = s[5];
        end
    endgenerate

    wire       t1;
    wire [1:0] t2;
    wire [3:0] t3;
    assign t1 = ~f;
    assign t2 = {~t1, ~t1};
    assign t3 = {~t2[1], ~t2[1], ~t2[0], ~t2[0]};
    assign fan = t3;

    wire [3:0] m;
    assign m = s ? c : b;
    assign bus = oe ? m : 4'bz;
endmodule
