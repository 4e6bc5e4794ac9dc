// =============================================================================
// tb_dsm2_ctrl_reset.sv        unknown outputs of the controller after reset
// =============================================================================

`timescale 1ns / 1ps

module tb_dsm2_ctrl_reset;

    localparam real PERIOD_NS   = 1.0e3 / 4.096;
    localparam real DECISION_NS = 15.0;
    localparam int  PRINT_LIMIT = 20;

    logic clk = 1'b0;
    logic reset;
    logic en;
    logic bit_in;
    logic dsm_rst;
    logic dout;
    logic overload;

    bit   clock_on = 1'b0;
    bit   from_loop = 1'b0;
    logic v;
    real  u = 0.3;
    real  x1;
    real  x2;

    dsm2_ctrl ctrl (
        .clk      (clk),
        .reset    (reset),
        .en       (en),
        .bit_in   (bit_in),
        .dsm_rst  (dsm_rst),
        .dout     (dout),
        .overload (overload)
    );

    dsm2_model loop (
        .clk (clk),
        .rst (dsm_rst),
        .u   (u),
        .v   (v),
        .x1  (x1),
        .x2  (x2)
    );

    always #(PERIOD_NS / 2.0) if (clock_on) clk = ~clk;

    // comparator output once the loop runs, unknown for 15 ns after each fall
    always @(negedge clk) begin
        if (from_loop) begin
            bit_in = 1'bx;
            #(DECISION_NS) bit_in = v;
        end
    end

    // -------------------------------------------------------------------------
    // Counting
    // -------------------------------------------------------------------------

    int unknowns = 0;
    int samples  = 0;

    task automatic sample(input string where);
        samples += 3;
        if ($isunknown(dsm_rst) || $isunknown(dout) || $isunknown(overload)) begin
            unknowns += $isunknown(dsm_rst) + $isunknown(dout) + $isunknown(overload);
            if (unknowns <= PRINT_LIMIT)
                $display("unknown output at %.1f ns, %s: dsm_rst %b dout %b overload %b",
                         $realtime, where, dsm_rst, dout, overload);
        end
    endtask

    // both edges, 2 ns after each
    task automatic sample_clocks(input int count, input string where);
        repeat (count) begin
            @(posedge clk);
            #2 sample(where);
            @(negedge clk);
            #2 sample(where);
        end
    endtask

    task automatic low_phase;
        @(negedge clk);
        #10;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    int unknowns_before;

    initial begin
        reset  = 1'bx;
        en     = 1'bx;
        bit_in = 1'bx;

        // reset with no clock yet
        #50 reset = 1'b1;
        #1 sample("reset, clock stopped");
        $display("%-28s %0d unknowns", "reset_without_clock", unknowns);

        // clock under reset, inputs X
        clock_on = 1'b1;
        unknowns_before = unknowns;
        sample_clocks(8, "reset, inputs X");
        $display("%-28s %0d unknowns", "reset_inputs_x", unknowns - unknowns_before);

        // release into the running loop, inputs driven a clock before
        unknowns_before = unknowns;
        low_phase;
        en        = 1'b1;
        from_loop = 1'b1;
        low_phase;
        reset = 1'b0;
        sample_clocks(256, "running after reset");
        $display("%-28s %0d unknowns", "running_after_reset", unknowns - unknowns_before);

        // inputs free, then reset while the clock runs
        unknowns_before = unknowns;
        low_phase;
        from_loop = 1'b0;
        en        = 1'bz;
        bit_in    = 1'bz;
        reset     = 1'bz;
        repeat (4) @(posedge clk);
        low_phase;
        reset = 1'b1;
        #1 sample("reset, inputs free");
        sample_clocks(8, "reset, inputs free");
        $display("%-28s %0d unknowns", "reset_inputs_free", unknowns - unknowns_before);

        // release into a power-down, then enable
        unknowns_before = unknowns;
        low_phase;
        en        = 1'b0;
        from_loop = 1'b1;
        low_phase;
        reset = 1'b0;
        sample_clocks(128, "powered down after reset");
        low_phase;
        en = 1'b1;
        sample_clocks(256, "enabled after power-down");
        $display("%-28s %0d unknowns", "powerdown_after_reset", unknowns - unknowns_before);

        $display("%-28s %0d output samples", "total", samples);
        $display("reset_unknowns = %0d", unknowns);
        $display("logic_reset complete");
        $finish;
    end

endmodule
