// =============================================================================
// tb_dsm2_ctrl.sv        controller bench around the loop model
// =============================================================================

`timescale 1ns / 1ps

module tb_dsm2_ctrl;

    localparam real PERIOD_NS    = 1.0e3 / 4.096;
    localparam real DECISION_NS  = 15.0;
    localparam int  HOLD_CLOCKS  = 64;
    localparam int  OVERLOAD_RUN = 128;
    localparam int  PULSE_CLOCKS = 4;
    localparam int  WAIT_LIMIT   = 1000;
    localparam int  SINE_PERIOD  = 384;
    localparam real MEAN_ERROR   = 0.01;

    logic clk   = 1'b0;
    logic reset = 1'b1;
    logic en    = 1'b1;
    logic bit_in;
    logic dsm_rst;
    logic dout;
    logic overload;

    logic v;
    real  u = 0.0;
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

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // The comparator's output is driven unknown for 15 ns after each fall, so
    // a controller that samples it anywhere but the rising edge reads X.
    always @(negedge clk) begin
        bit_in = 1'bx;
        #(DECISION_NS) bit_in = v;
    end

    // -------------------------------------------------------------------------
    // Stimulus, -3 dBFS sine
    // -------------------------------------------------------------------------

    bit sine_on    = 1'b0;
    int sine_phase = 0;

    always @(posedge clk) begin
        if (sine_on) begin
            u = 0.7071 * $sin(2.0 * 3.14159265358979 * sine_phase / SINE_PERIOD);
            sine_phase = (sine_phase + 1) % SINE_PERIOD;
        end
    end

    // -------------------------------------------------------------------------
    // Decision monitor
    // -------------------------------------------------------------------------

    // Read 1 ns after each fall, when the model has decided and dsm_rst still
    // holds the level that the model saw.
    int   reset_decisions = 0;
    int   free_decisions  = 0;
    int   decision_sum    = 0;
    int   run             = 0;
    logic decision;
    logic last_decision;

    always @(negedge clk) begin
        #1;
        decision = v;
        if (dsm_rst) begin
            reset_decisions++;
            run = 0;
        end else begin
            run = (run != 0 && v == last_decision) ? run + 1 : 1;
            last_decision = v;
            decision_sum += v ? 1 : -1;
            free_decisions++;
        end
    end

    // -------------------------------------------------------------------------
    // Edge scoreboard
    // -------------------------------------------------------------------------

    int   retime_errors   = 0;
    int   run_errors      = 0;
    int   pulse_errors    = 0;
    int   overload_resets = 0;
    logic rst_before      = 1'b1;
    bit   in_pulse        = 1'b0;
    int   pulse_start;
    int   run_at_edge;
    logic expected_dout;
    logic en_at_edge;

    always @(posedge clk) begin
        run_at_edge   = run;
        expected_dout = decision;
        en_at_edge    = en;
        #1;

        if (reset) begin
            in_pulse = 1'b0;
        end else begin
            if (dout !== expected_dout)
                retime_errors++;

            // overload reset: a rise of dsm_rst with en high
            if (dsm_rst && !rst_before && en_at_edge) begin
                overload_resets++;
                in_pulse    = 1'b1;
                pulse_start = reset_decisions;
                if (run_at_edge != OVERLOAD_RUN)
                    run_errors++;
            end else if (!dsm_rst && en_at_edge && run_at_edge >= OVERLOAD_RUN) begin
                run_errors++;
            end

            if (!dsm_rst && rst_before && in_pulse) begin
                in_pulse = 1'b0;
                if (reset_decisions - pulse_start != PULSE_CLOCKS)
                    pulse_errors++;
            end
        end

        rst_before = dsm_rst;
    end

    // -------------------------------------------------------------------------
    // Tasks
    // -------------------------------------------------------------------------

    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        $display("%-24s %s   %s", name, ok ? "pass" : "FAIL", detail);
        if (!ok)
            failures++;
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    // reset and en change in the low phase, 10 ns after the fall
    task automatic low_phase;
        @(negedge clk);
        #10;
    endtask

    // decisions made under dsm_rst from now until it falls, -1 if it never does
    task automatic hold_length(output int decisions);
        int start;
        int count;
        start = reset_decisions;
        count = 0;
        while (dsm_rst && count < WAIT_LIMIT) begin
            @(posedge clk);
            #2;
            count++;
        end
        decisions = dsm_rst ? -1 : reset_decisions - start;
    endtask

    task automatic window(input int count, output int resets, output real mean);
        int resets_before;
        int sum_before;
        int free_before;
        resets_before = overload_resets;
        sum_before    = decision_sum;
        free_before   = free_decisions;
        clocks(count);
        resets = overload_resets - resets_before;
        mean   = free_decisions == free_before ? 0.0 :
                 real'(decision_sum - sum_before) / (free_decisions - free_before);
    endtask

    // clocks until the next overload reset begins, -1 if none comes
    task automatic next_overload(output int count);
        int resets_before;
        resets_before = overload_resets;
        count = 0;
        while (overload_resets == resets_before && count < WAIT_LIMIT) begin
            @(posedge clk);
            #2;
            count++;
        end
        if (overload_resets == resets_before)
            count = -1;
    endtask

    // en low for a number of clocks, dsm_rst must stay high throughout
    task automatic power_down(input int count, output int low_edges);
        low_phase;
        en = 1'b0;
        low_edges = 0;
        repeat (count) begin
            @(posedge clk);
            #2;
            if (!dsm_rst)
                low_edges++;
        end
        low_phase;
        en = 1'b1;
    endtask

    task automatic apply_reset;
        low_phase;
        reset = 1'b1;
        clocks(4);
        low_phase;
        reset = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    int  hold;
    int  resets;
    int  wait_clocks;
    int  first_resets;
    int  low_edges;
    int  pulse_errors_before;
    int  run_errors_before;
    real mean;

    initial begin
        clocks(4);
        low_phase;
        reset = 1'b0;
        hold_length(hold);
        check("hold_after_reset", hold == HOLD_CLOCKS,
              $sformatf("%0d decisions under dsm_rst", hold));

        // normal operation
        sine_on = 1'b1;
        window(4096, resets, mean);
        sine_on = 1'b0;
        check("sine_no_overload", resets == 0 && !overload,
              $sformatf("-3 dBFS sine, %0d overload resets in 4096 clocks", resets));

        u = 0.9;
        window(2048, resets, mean);
        check("dc_positive_no_overload", resets == 0 && !overload,
              $sformatf("+0.9 FS, %0d overload resets, mean %.4f", resets, mean));

        u = -0.9;
        window(2048, resets, mean);
        check("dc_negative_no_overload", resets == 0 && !overload,
              $sformatf("-0.9 FS, %0d overload resets, mean %.4f", resets, mean));

        // power-down
        u = 0.0;
        power_down(128, low_edges);
        hold_length(hold);
        window(1024, resets, mean);
        check("powerdown_zero", low_edges == 0 && resets == 0 && !overload,
              $sformatf("0 FS, dsm_rst low on %0d edges, %0d overload resets after", low_edges, resets));
        check("hold_after_enable", hold == HOLD_CLOCKS,
              $sformatf("%0d decisions under dsm_rst", hold));

        u = -0.5;
        window(512, resets, mean);
        power_down(128, low_edges);
        hold_length(hold);
        window(1024, resets, mean);
        check("powerdown_negative", low_edges == 0 && resets == 0 && !overload && hold == HOLD_CLOCKS,
              $sformatf("-0.5 FS, dsm_rst low on %0d edges, hold %0d, %0d overload resets after",
                        low_edges, hold, resets));

        // overload, positive
        u = 1.2;
        next_overload(wait_clocks);
        pulse_errors_before = pulse_errors;
        run_errors_before   = run_errors;
        window(4 * (OVERLOAD_RUN + PULSE_CLOCKS) + 8, resets, mean);
        check("overload_positive",
              wait_clocks > 0 && overload && resets == 4 && mean == 1.0 &&
              pulse_errors == pulse_errors_before && run_errors == run_errors_before,
              $sformatf("+1.2 FS, first reset after %0d clocks, then %0d resets, mean %.4f",
                        wait_clocks, resets, mean));

        // flag held until reset
        u = 0.0;
        window(1024, resets, mean);
        power_down(128, low_edges);
        hold_length(hold);
        check("flag_sticky", overload === 1'b1,
              "after 1024 clocks at 0 FS and a power-down");

        apply_reset;
        check("flag_cleared_by_reset", overload === 1'b0, "flag low during the hold");
        hold_length(hold);
        check("hold_after_second_reset", hold == HOLD_CLOCKS,
              $sformatf("%0d decisions under dsm_rst", hold));

        // overload, negative
        u = -1.2;
        next_overload(wait_clocks);
        pulse_errors_before = pulse_errors;
        run_errors_before   = run_errors;
        window(4 * (OVERLOAD_RUN + PULSE_CLOCKS) + 8, resets, mean);
        check("overload_negative",
              wait_clocks > 0 && overload && resets == 4 && mean == -1.0 &&
              pulse_errors == pulse_errors_before && run_errors == run_errors_before,
              $sformatf("-1.2 FS, first reset after %0d clocks, then %0d resets, mean %.4f",
                        wait_clocks, resets, mean));

        // recovery, input changed as an overload reset begins
        next_overload(wait_clocks);
        u = -0.5;
        window(4096, resets, mean);
        check("recovery", wait_clocks > 0 && resets == 0 && mean > -0.5 - MEAN_ERROR &&
                          mean < -0.5 + MEAN_ERROR,
              $sformatf("-1.2 then -0.5 FS, %0d overload resets in 4096 clocks, mean %.4f",
                        resets, mean));

        // The loop is deep in overload after 100 equal decisions, so one more
        // reset is allowed before it runs free.
        apply_reset;
        u = -1.2;
        hold_length(hold);
        clocks(100);
        u = -0.5;
        window(512, first_resets, mean);
        window(4096, resets, mean);
        check("recovery_mid_run", first_resets <= 1 && resets == 0 && mean > -0.5 - MEAN_ERROR &&
                                  mean < -0.5 + MEAN_ERROR,
              $sformatf("-1.2 then -0.5 FS, %0d then %0d overload resets, mean %.4f",
                        first_resets, resets, mean));

        // whole run
        check("retime", retime_errors == 0,
              $sformatf("%0d edges where dout differs from the decision sampled", retime_errors));
        check("overload_run", run_errors == 0,
              $sformatf("%0d edges with an overload reset not after exactly 128 equal decisions",
                        run_errors));
        check("overload_pulse", pulse_errors == 0 && overload_resets > 0,
              $sformatf("%0d overload resets, %0d not 4 decisions long", overload_resets,
                        pulse_errors));

        $display("failures = %0d", failures);
        $display("logic_bench complete");
        $finish;
    end

endmodule
