// =============================================================================
// controller.sv : conversion sequencer and redundant-bit correction
// =============================================================================
// One input vector and one output vector, so d_cosim can carry the module.
//   inputs  = {rst, clk1, clk2, hi, lo}
//   outputs = {track, valid, code[9:0]}
// A conversion is twenty half periods. clk1 is high in the even ones and clk2
// in the odd ones. Decision i is strobed at the end of half period 9 + i and
// recorded at the falling clock edge that ends the next half period, before
// the next strobe, so the decision that drove the DAC is the one recorded.

`timescale 1ns / 1ps

module controller (
    input  logic [4:0]  inputs,
    output logic [11:0] outputs
);

    // -------------------------------------------------------------------------
    // Inputs
    // -------------------------------------------------------------------------
    logic rst, clk1, clk2, hi, lo;
    assign {rst, clk1, clk2, hi, lo} = inputs;

    // -------------------------------------------------------------------------
    // Period count, end of each odd half period
    // -------------------------------------------------------------------------
    // Reset leaves the count in period 3, so the first falling clk2 edge
    // after reset starts h8. Bank A tracks the input throughout reset, and
    // the phases block holds the amplifier's inputs for two main phases after
    // it, until h10 starts, so the first conversion needs no more tracking.
    // track falls as h9 ends, between the register loads of the phases block
    // at the starts of h9 and h10. armed is set as the first decision of a
    // conversion is recorded, so valid never rises before a whole conversion.
    logic [3:0] period;
    logic       track;
    logic       armed;

    always_ff @(negedge clk2 or posedge rst) begin
        if (rst) begin
            period <= 4'd3;
            track  <= 1'b1;
            armed  <= 1'b0;
        end else begin
            period <= (period == 4'd9) ? 4'd0 : period + 4'd1;
            track  <= (period == 4'd9) || (period < 4'd4);
            armed  <= armed || (period == 4'd5);
        end
    end

    // -------------------------------------------------------------------------
    // Decisions recorded at the end of odd half periods
    // -------------------------------------------------------------------------
    // Decision i = 2 period - 9 for periods 5 to 9 (i = 1, 3, 5, 7, 9), held
    // at bit 10 - i of HI and LO.
    logic [9:0] high_odd, low_odd;

    always_ff @(negedge clk2 or posedge rst) begin
        if (rst) begin
            high_odd <= 10'd0;
            low_odd  <= 10'd0;
        end else if (period >= 4'd5) begin
            high_odd[19 - 2*period] <= hi;
            low_odd[19 - 2*period]  <= lo;
        end
    end

    // -------------------------------------------------------------------------
    // Decisions recorded at the end of even half periods
    // -------------------------------------------------------------------------
    // Decision i = 2 period - 10 for periods 6 to 9 (i = 2, 4, 6, 8), and
    // decision 10 at the end of h0 of the next conversion, period 0.
    logic [9:0] high_even, low_even;
    logic       last;

    assign last = armed && (period == 4'd0);

    always_ff @(negedge clk1 or posedge rst) begin
        if (rst) begin
            high_even <= 10'd0;
            low_even  <= 10'd0;
        end else if (period >= 4'd6) begin
            high_even[20 - 2*period] <= hi;
            low_even[20 - 2*period]  <= lo;
        end
    end

    // -------------------------------------------------------------------------
    // Code with the redundant-bit correction
    // -------------------------------------------------------------------------
    // code = (HI + LO + 1) >> 1, with decision 10 taken straight from the
    // comparators at the edge that records it.
    logic [9:0]  high_all, low_all, code;
    logic [10:0] sum;
    logic        valid;

    assign high_all = high_odd | high_even | {9'd0, hi};
    assign low_all  = low_odd  | low_even  | {9'd0, lo};
    assign sum      = {1'b0, high_all} + {1'b0, low_all} + 11'd1;

    always_ff @(negedge clk1 or posedge rst) begin
        if (rst) begin
            code  <= 10'd0;
            valid <= 1'b0;
        end else begin
            if (last)
                code <= sum[10:1];
            valid <= last;
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    assign outputs = {track, valid, code};

endmodule
