// =============================================================================
// dsm2_model.sv        real-number model of the second-order loop
// =============================================================================

`timescale 1ns / 1ps

module dsm2_model #(
    parameter real A1      = 1.0 / 7.0,
    parameter real A2      = 0.5,
    parameter real G       = 0.0,
    parameter real C1      = 14.0,
    parameter real C2      = 14.0,
    parameter real POLE1   = 1.0,
    parameter real POLE2   = 1.0,
    parameter real X1_MAX  = 10.0,
    parameter real X2_MAX  = 10.0,
    parameter real NOISE   = 0.0,
    parameter int  SEED    = 1
) (
    input  logic clk,
    input  logic rst,
    input  real  u,
    output logic v,
    output real  x1,
    output real  x2
);

    real y;
    real x1_next;
    real x2_next;
    real e;
    int  seed = SEED;

    function automatic real clip(input real x, input real limit);
        return x > limit ? limit : (x < -limit ? -limit : x);
    endfunction

    initial begin
        x1 = 0.0;
        x2 = 0.0;
        v  = 1'b0;
    end

    // Decision at the fall of clk, as the comparator makes it at the end of
    // ph1, then both integrators take their ph2 step.
    always @(negedge clk) begin
        if (rst) begin
            x1 = 0.0;
            x2 = 0.0;
            v  = 1'b0;
        end else begin
            e = NOISE == 0.0 ? 0.0 : NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
            y = u + C1 * x1 + C2 * x2;
            v = y >= 0.0;
            x1_next = POLE1 * x1 + A1 * (u + e - (v ? 1.0 : -1.0)) - G * x2;
            x2_next = POLE2 * x2 + A2 * x1;
            x1 = clip(x1_next, X1_MAX);
            x2 = clip(x2_next, X2_MAX);
        end
    end

endmodule
