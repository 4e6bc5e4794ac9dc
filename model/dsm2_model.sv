// =============================================================================
// dsm2_model.sv        real-number model of the second-order loop
// =============================================================================

`timescale 1ns / 1ps

module dsm2_model #(
    // loop coefficients
    parameter real A1       = 1.0 / 7.0,
    parameter real A2       = 0.5,
    parameter real G        = 0.0,
    parameter real C1       = 14.0,
    parameter real C2       = 14.0,

    // OTA DC gains, dB, for the integrator leakage
    parameter real GAIN1_DB = 1000.0,
    parameter real GAIN2_DB = 1000.0,

    // first-integrator step error, percent of a1 (U - V): the step that Ci1
    // keeps from one clock to the next (int1_settle, state steps)
    parameter real STEP0    = -1.70711,
    parameter real STEP1    = -1.0,
    parameter real STEP2    = -0.3,
    parameter real STEP3    = 0.3,
    parameter real STEP4    = 1.0,
    parameter real STEP5    = 1.70711,
    parameter real ERROR0   = 0.0,
    parameter real ERROR1   = 0.0,
    parameter real ERROR2   = 0.0,
    parameter real ERROR3   = 0.0,
    parameter real ERROR4   = 0.0,
    parameter real ERROR5   = 0.0,

    // output swing, differential, share of the reference
    parameter real X1_MAX   = 10.0,
    parameter real X2_MAX   = 10.0,

    // input-referred thermal noise, RMS per sample: kT/C of both phases, and
    // OTA1's input noise vn, which leaves Cs1 vn[n] on Ci1 through Cs1 and
    // Cp (vn[n] - vn[n-1]) through the virtual ground's own capacitance Cp
    parameter real NOISE    = 0.0,
    parameter real NOISE_OTA = 0.0,
    parameter real CP_RATIO = 0.0,
    parameter int  SEED     = 1
) (
    input  logic clk,
    input  logic rst,
    input  real  u,
    output logic v,
    output real  x1,
    output real  x2,

    // start state, loaded in reset, and the recorded decision for replay
    input  logic replay,
    input  logic v_recorded,
    input  real  x1_start,
    input  real  x2_start
);

    real pole1;
    real pole2;
    real y;
    real e;
    real vn;
    real vn_last;
    real d;
    real x1_next;
    real x2_next;
    int  seed = SEED;

    real step_point [0:5];
    real step_error [0:5];

    function automatic real clip(input real x, input real limit);
        return x > limit ? limit : (x < -limit ? -limit : x);
    endfunction

    // Relative step error, linear between the measured steps and held at the
    // outer ones, so that no extrapolation is made beyond the bench's range.
    function automatic real step_gain(input real step);
        int k;
        if (step <= step_point[0])
            return 1.0 + step_error[0] / 100.0;
        if (step >= step_point[5])
            return 1.0 + step_error[5] / 100.0;
        for (k = 0; k < 5; k++)
            if (step <= step_point[k + 1])
                return 1.0 + (step_error[k] + (step_error[k + 1] - step_error[k])
                              * (step - step_point[k]) / (step_point[k + 1] - step_point[k])) / 100.0;
        return 1.0;
    endfunction

    initial begin
        pole1 = 1.0 - A1 / $pow(10.0, GAIN1_DB / 20.0);
        pole2 = 1.0 - A2 / $pow(10.0, GAIN2_DB / 20.0);
        step_point = '{STEP0, STEP1, STEP2, STEP3, STEP4, STEP5};
        step_error = '{ERROR0, ERROR1, ERROR2, ERROR3, ERROR4, ERROR5};
        x1 = 0.0;
        x2 = 0.0;
        v  = 1'b0;
        vn_last = 0.0;
    end

    // -------------------------------------------------------------------------
    // Loop, one step at the end of ph1
    // -------------------------------------------------------------------------

    // The comparator decides at the fall of clk, then both integrators take
    // their ph2 step. X1 and X2 hold the states sampled at the end of ph1.
    always @(negedge clk) begin
        if (rst) begin
            x1 = x1_start;
            x2 = x2_start;
            v  = 1'b0;
        end else begin
            e = NOISE == 0.0 ? 0.0 : NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
            vn = NOISE_OTA == 0.0 ? 0.0 : NOISE_OTA * $dist_normal(seed, 0, 1000000) / 1.0e6;
            e = e + vn + CP_RATIO * (vn - vn_last);
            vn_last = vn;
            y = u + C1 * x1 + C2 * x2;
            v = replay === 1'b1 ? v_recorded : y >= 0.0;
            d = u + e - (v ? 1.0 : -1.0);

            x1_next = pole1 * x1 + A1 * d * step_gain(d) - G * x2;
            x2_next = pole2 * x2 + A2 * x1;

            x1 = clip(x1_next, X1_MAX);
            x2 = clip(x2_next, X2_MAX);
        end
    end

endmodule
