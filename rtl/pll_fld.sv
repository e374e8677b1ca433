// Hysteretic frequency-lock detector that hands the loop from the FLL to the sampler.
module pll_fld (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       wide,
    input  logic [3:0] win_low,
    input  logic [3:0] win_high,
    input  logic [7:0] quiet_limit,
    input  logic [7:0] wide_limit,
    output logic       fll_en,
    output logic [3:0] win
);

    logic [7:0] run_count;  // consecutive cycles that agree with the wanted condition
    logic [8:0] run_next;
    logic       quiet_done;
    logic       wide_done;

    // RUN LENGTH
    // A limit of zero acts as one, so the comparison is done on the incremented count.
    assign run_next   = {1'b0, run_count} + 9'd1;
    assign quiet_done = fll_en && !wide && (run_next >= {1'b0, quiet_limit});
    assign wide_done  = !fll_en && wide && (run_next >= {1'b0, wide_limit});

    // HANDOFF STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fll_en    <= 1'b1;
            run_count <= 8'd0;
        end else if (clear) begin
            fll_en    <= 1'b1;
            run_count <= 8'd0;
        end else if (quiet_done || wide_done) begin
            fll_en    <= !fll_en;
            run_count <= 8'd0;
        end else if (wide == fll_en) begin
            run_count <= 8'd0;
        end else begin
            run_count <= run_next[7:0];
        end
    end

    // WINDOW SELECT
    assign win = fll_en ? win_low : win_high;

endmodule
