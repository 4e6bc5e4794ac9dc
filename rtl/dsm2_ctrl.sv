// =============================================================================
// dsm2_ctrl.sv        reset hold, retiming and overload recovery of dsm2
// =============================================================================

module dsm2_ctrl #(
    parameter int HOLD_CLOCKS     = 64,
    parameter int OVERLOAD_RUN    = 128,
    parameter int OVERLOAD_CLOCKS = 4
) (
    input  logic clk,
    input  logic reset,
    input  logic en,
    input  logic bit_in,
    output logic dsm_rst,
    output logic dout,
    output logic overload
);

    localparam int HOLD_BITS = $clog2(HOLD_CLOCKS + 1);
    localparam int RUN_BITS  = $clog2(OVERLOAD_RUN + 1);

    logic [HOLD_BITS-1:0] hold;
    logic [RUN_BITS-1:0]  run;
    logic [RUN_BITS-1:0]  run_next;
    logic                 last_bit;

    // Decisions are counted only from the edge after dsm_rst fell, because
    // the bit sampled on that edge was still made under reset.
    always_comb begin
        if (run != '0 && bit_in == last_bit)
            run_next = run + 1'b1;
        else
            run_next = RUN_BITS'(1);
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            hold     <= HOLD_BITS'(HOLD_CLOCKS);
            dsm_rst  <= 1'b1;
            run      <= '0;
            last_bit <= 1'b0;
            overload <= 1'b0;
            dout     <= 1'b0;
        end else begin
            dout     <= bit_in;
            last_bit <= bit_in;

            // power-down and reset hold
            if (!en) begin
                hold    <= HOLD_BITS'(HOLD_CLOCKS);
                dsm_rst <= 1'b1;
                run     <= '0;
            end else if (hold != '0) begin
                hold    <= hold - 1'b1;
                dsm_rst <= 1'b1;
                run     <= '0;
            end else if (dsm_rst) begin
                dsm_rst <= 1'b0;
                run     <= '0;

            // overload
            end else if (run_next == RUN_BITS'(OVERLOAD_RUN)) begin
                hold     <= HOLD_BITS'(OVERLOAD_CLOCKS - 1);
                dsm_rst  <= 1'b1;
                run      <= '0;
                overload <= 1'b1;
            end else begin
                run <= run_next;
            end
        end
    end

endmodule
