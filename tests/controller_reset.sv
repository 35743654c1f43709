// =============================================================================
// controller_reset.sv : outputs left unknown by the controller's reset
// =============================================================================
// Every input starts unknown, clocks too.  Reset is asserted, the clocks
// start, reset is released and two conversions follow, with hi and lo
// known only where a decision is recorded.  A second reset then lands in
// the middle of a conversion.  After each assertion of reset the outputs
// are read a few nanoseconds after every clock edge and reset edge.
// Prints "unknown_outputs = N", the output bits found X or Z at any read.

`timescale 1ns / 1ps

module controller_reset;

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------
    localparam real SETTLE = 5.0;          // edge to read, and comparator delay
    localparam real MIDDLE = 1337.0;       // arbitrary wait before the second reset
    localparam int  SEED   = 3301;

    logic        rst, clk1, clk2, hi, lo;
    logic [11:0] outputs;
    logic        running;

    controller dut (.inputs({rst, clk1, clk2, hi, lo}), .outputs(outputs));

    // clk1 high 2 to 98 ns and clk2 102 to 198 ns of each period, once running
    initial begin
        clk1 = 1'bx;
        clk2 = 1'bx;
        wait (running);
        forever begin
            clk1 = 1'b0;
            clk2 = 1'b0;
            #2  clk1 = 1'b1;
            #96 clk1 = 1'b0;
            #4  clk2 = 1'b1;
            #96 clk2 = 1'b0;
            #2;
        end
    end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------
    logic [11:0] unknown;
    bit          reading;

    task automatic read(input string where);
        logic [11:0] bad;
        for (int b = 0; b < 12; b++)
            bad[b] = (outputs[b] === 1'bx) || (outputs[b] === 1'bz);
        if ((bad & ~unknown) != 0)
            $display("unknown outputs at %0t, %s: %b", $time, where, outputs);
        unknown |= bad;
    endtask

    always @(clk1 or clk2 or rst)
        if (reading)
            #(SETTLE) read("after an edge");

    // -------------------------------------------------------------------------
    // Comparators
    // -------------------------------------------------------------------------
    // Known bits only in h11 to h19 and h0, where decisions are recorded
    int seed = SEED;
    int half;

    task automatic decide();
        if (half >= 11 || half == 0) begin
            hi = $random(seed);
            lo = $random(seed);
        end else begin
            hi = 1'bx;
            lo = 1'bx;
        end
    endtask

    // The first conversion after reset starts at h8.
    task automatic conversions(input int count);
        for (int conversion = 0; conversion < count; conversion++)
            for (half = (conversion == 0) ? 8 : 0; half < 20; half++) begin
                #(SETTLE) decide();
                if (half % 2 == 0)
                    @(negedge clk1);
                else
                    @(negedge clk2);
            end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, " ns", 0);
        unknown = 12'd0;
        reading = 1'b0;
        running = 1'b0;
        {rst, hi, lo} = 3'bxxx;

        // Reset with every input unknown, then the clocks start under it
        #300 rst = 1'b1;
        reading = 1'b1;
        #(SETTLE) read("reset with unknown inputs");
        #100 running = 1'b1;
        #400;

        // Release in clk1's high phase, two conversions and the first code
        #50 rst = 1'b0;
        @(negedge clk2);
        conversions(2);
        half = 0;
        #(SETTLE) decide();
        @(negedge clk1);
        #(SETTLE) read("valid of the first code");
        if (outputs[10] !== 1'b1)
            $fatal(1, "controller_reset: no valid after two conversions");

        // Reset in the middle of a conversion, with arbitrary inputs
        #(MIDDLE) rst = 1'b1;
        hi = $random(seed);
        lo = $random(seed);
        #300 rst = 1'b0;
        @(negedge clk2);
        conversions(2);

        reading = 1'b0;
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
