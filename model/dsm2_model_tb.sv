// =============================================================================
// dsm2_model_tb.sv        record driver of the loop model
// =============================================================================

`timescale 1ns / 1ps

module dsm2_model_tb #(
    parameter real A1       = 1.0 / 7.0,
    parameter real A2       = 0.5,
    parameter real G        = 0.0,
    parameter real C1       = 14.0,
    parameter real C2       = 14.0,
    parameter real GAIN1_DB = 1000.0,
    parameter real GAIN2_DB = 1000.0,
    parameter real ERROR0   = 0.0,
    parameter real ERROR1   = 0.0,
    parameter real ERROR2   = 0.0,
    parameter real ERROR3   = 0.0,
    parameter real ERROR4   = 0.0,
    parameter real ERROR5   = 0.0,
    parameter real X1_MAX   = 10.0,
    parameter real X2_MAX   = 10.0,
    parameter real NOISE    = 0.0,
    parameter real NOISE_OTA = 0.0,
    parameter real CP_RATIO = 0.0,
    parameter int  SEED     = 1
);

    localparam real PERIOD_NS = 1.0e3 / 4.096;
    localparam real TWO_PI    = 6.283185307179586;

    logic clk        = 1'b0;
    logic rst        = 1'b1;
    logic replay     = 1'b0;
    logic v_recorded = 1'b0;
    logic v;
    real  u          = 0.0;
    real  x1;
    real  x2;
    real  x1_start   = 0.0;
    real  x2_start   = 0.0;

    dsm2_model #(
        .A1       (A1),
        .A2       (A2),
        .G        (G),
        .C1       (C1),
        .C2       (C2),
        .GAIN1_DB (GAIN1_DB),
        .GAIN2_DB (GAIN2_DB),
        .ERROR0   (ERROR0),
        .ERROR1   (ERROR1),
        .ERROR2   (ERROR2),
        .ERROR3   (ERROR3),
        .ERROR4   (ERROR4),
        .ERROR5   (ERROR5),
        .X1_MAX   (X1_MAX),
        .X2_MAX   (X2_MAX),
        .NOISE    (NOISE),
        .NOISE_OTA (NOISE_OTA),
        .CP_RATIO (CP_RATIO),
        .SEED     (SEED)
    ) loop (
        .clk        (clk),
        .rst        (rst),
        .u          (u),
        .v          (v),
        .x1         (x1),
        .x2         (x2),
        .replay     (replay),
        .v_recorded (v_recorded),
        .x1_start   (x1_start),
        .x2_start   (x2_start)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Run options
    // -------------------------------------------------------------------------

    int     count     = 65536;
    int     settle    = 256;
    int     bin       = 17;
    real    amplitude = 0.0;
    real    offset    = 0.0;
    string  input_path;
    string  bits_path;
    string  trace_path;
    int     input_file = 0;
    int     bits_file  = 0;
    int     trace_file = 0;

    real    x1_now;
    real    x2_now;
    real    x1_peak = 0.0;
    real    x2_peak = 0.0;
    real    u_read;
    int     v_read;
    int     fields;
    string  line;
    int     n;

    initial begin
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("bin=%d", bin));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("x1_start=%f", x1_start));
        void'($value$plusargs("x2_start=%f", x2_start));
        replay = $test$plusargs("replay");

        if ($value$plusargs("input=%s", input_path)) begin
            input_file = $fopen(input_path, "r");
            if (input_file == 0) $fatal(1, "cannot read %s", input_path);
        end
        if ($value$plusargs("bits=%s", bits_path)) begin
            bits_file = $fopen(bits_path, "w");
            if (bits_file == 0) $fatal(1, "cannot write %s", bits_path);
        end
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0) $fatal(1, "cannot write %s", trace_path);
        end

        // reset, which loads the start state
        repeat (2) @(negedge clk);
        #1 rst = 1'b0;

        // -------------------------------------------------------------------------
        // Clocks, input set in ph1
        // -------------------------------------------------------------------------
        for (n = -settle; n < count; n++) begin
            @(posedge clk);
            x1_now = x1;
            x2_now = x2;
            if (input_file != 0) begin
                fields = $fgets(line, input_file) == 0 ? 0 : $sscanf(line, "%f %d", u_read, v_read);
                if (fields < 1 || (replay && fields < 2))
                    $fatal(1, "input record ends or is unreadable at clock %0d", n + settle);
                u = u_read;
                v_recorded = v_read > 0;
            end else begin
                u = offset + amplitude * $sin(TWO_PI * bin * (n + settle + 0.5) / count);
            end

            @(negedge clk);
            #1;
            if (n >= 0) begin
                if (x1_now > x1_peak) x1_peak = x1_now;
                if (-x1_now > x1_peak) x1_peak = -x1_now;
                if (x2_now > x2_peak) x2_peak = x2_now;
                if (-x2_now > x2_peak) x2_peak = -x2_now;
                if (bits_file != 0) $fwrite(bits_file, "%0d", v);
                if (trace_file != 0)
                    $fdisplay(trace_file, "%0d %.12e %.12e", v, x1_now, x2_now);
            end
        end

        if (bits_file != 0) $fclose(bits_file);
        if (trace_file != 0) $fclose(trace_file);
        $display("clocks = %0d", count);
        $display("x1_peak = %.9f", x1_peak);
        $display("x2_peak = %.9f", x2_peak);
        $finish;
    end

endmodule
