// =============================================================================
// controller_bench.sv : self-checking bench of the controller's codes
// =============================================================================
// Drives reset and then one conversion for each case of the case file, back
// to back, presenting each case's decisions as the comparators would, and
// reads track, valid and code against the model's.
//   +cases=FILE    case file, tests/cases/controller_cases.txt by default
// Prints each failing case and then "mismatches = N".

`timescale 1ns / 1ps

module controller_bench;

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------
    // 5 MHz two-phase clock, clk1 high 2 to 98 ns and clk2 102 to 198 ns
    localparam real HALF_PERIOD = 100.0;
    localparam real COMPARATOR  = 5.0;     // falling clock edge to a new decision
    localparam real READ        = 50.0;    // outputs read mid half period
    localparam int  CASES_MAX   = 4096;
    localparam int  SEED        = 7411;

    logic        rst, clk1, clk2, hi, lo;
    logic [11:0] outputs;
    logic        track, valid;
    logic [9:0]  code;

    controller dut (.inputs({rst, clk1, clk2, hi, lo}), .outputs(outputs));

    assign {track, valid, code} = outputs;

    initial begin
        clk1 = 1'b0;
        clk2 = 1'b0;
        forever begin
            #2  clk1 = 1'b1;
            #96 clk1 = 1'b0;
            #4  clk2 = 1'b1;
            #96 clk2 = 1'b0;
            #2;
        end
    end

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    logic [9:0] case_high [0:CASES_MAX-1];
    logic [9:0] case_low  [0:CASES_MAX-1];
    int         case_code [0:CASES_MAX-1];
    string      case_line [0:CASES_MAX-1];
    int         count;

    task automatic read_cases(input string path);
        int         file, fields, code_read;
        logic [9:0] high_read, low_read;
        string      line;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "controller_bench: cannot open %s", path);
        count = 0;
        while ($fgets(line, file) > 0) begin
            if (line.len() > 0 && line[line.len()-1] == "\n")
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#")
                continue;
            fields = $sscanf(line, "%b %b %d", high_read, low_read, code_read);
            if (fields != 3 || (^{high_read, low_read}) === 1'bx)
                $fatal(1, "controller_bench: unreadable case line '%s'", line);
            if (count == CASES_MAX)
                $fatal(1, "controller_bench: more than %0d cases", CASES_MAX);
            case_high[count] = high_read;
            case_low[count]  = low_read;
            case_code[count] = code_read;
            case_line[count] = line;
            count++;
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "controller_bench: no case in %s", path);
    endtask

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------
    // A sample belongs to the case whose code is read next, from h3 of its
    // own conversion to h2 of the following one (h3 for the last case).
    // Samples before the first case's window count as one failure of their
    // own.  A wrong track or a valid out of its place fails the case too.
    bit failed [0:CASES_MAX-1];
    bit start_failed;

    task automatic fail(input int owner, input int conversion, input int half, input string what);
        if (owner < 0) begin
            if (!start_failed)
                $display("mismatch before the first case, conversion %0d h%0d: %s", conversion, half, what);
            start_failed = 1'b1;
        end else begin
            if (!failed[owner])
                $display("mismatch case %0d, conversion %0d h%0d: %s | %s",
                         owner, conversion, half, what, case_line[owner]);
            failed[owner] = 1'b1;
        end
    endtask

    task automatic check(input int conversion, input int half);
        int    owner;
        logic  track_expected, valid_expected;
        owner          = (half <= 2 || conversion == count) ? conversion - 1 : conversion;
        track_expected = (half < 10);
        valid_expected = (conversion >= 1) && (half == 1 || half == 2);
        if ((^outputs) === 1'bx)
            fail(owner, conversion, half, $sformatf("outputs unknown, %b", outputs));
        else begin
            if (track !== track_expected)
                fail(owner, conversion, half, $sformatf("track %b", track));
            if (valid !== valid_expected)
                fail(owner, conversion, half, $sformatf("valid %b", valid));
            if (valid_expected && code !== case_code[owner][9:0])
                fail(owner, conversion, half,
                     $sformatf("code %0d, expected %0d", code, case_code[owner]));
        end
    endtask

    // -------------------------------------------------------------------------
    // Comparators
    // -------------------------------------------------------------------------
    // Decision i lies in h(10 + i), decision 10 in h0 of the next conversion.
    // Other half periods carry arbitrary bits, which the controller ignores.
    int seed = SEED;

    task automatic decide(input int conversion, input int half);
        if (conversion < count && half >= 11) begin
            hi = case_high[conversion][20 - half];
            lo = case_low[conversion][20 - half];
        end else if (conversion >= 1 && half == 0) begin
            hi = case_high[conversion - 1][0];
            lo = case_low[conversion - 1][0];
        end else begin
            hi = $random(seed);
            lo = $random(seed);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    int    mismatches;
    string path;

    initial begin
        if (!$value$plusargs("cases=%s", path))
            path = "tests/cases/controller_cases.txt";
        read_cases(path);
        start_failed = 1'b0;
        for (int k = 0; k < count; k++)
            failed[k] = 1'b0;

        // Reset released in clk1's high phase, so the first conversion
        // starts at h8, at 598 ns
        rst = 1'b1;
        hi  = 1'b0;
        lo  = 1'b0;
        #450 rst = 1'b0;
        @(negedge clk2);

        // The last conversion only presents decision 10 and reads the code
        for (int conversion = 0; conversion <= count; conversion++) begin
            for (int half = (conversion == 0) ? 8 : 0; half < 20; half++) begin
                if (conversion == count && half > 3)
                    break;
                #(COMPARATOR) decide(conversion, half);
                #(READ - COMPARATOR) check(conversion, half);
                if (half % 2 == 0)
                    @(negedge clk1);
                else
                    @(negedge clk2);
            end
        end

        mismatches = start_failed;
        for (int k = 0; k < count; k++)
            mismatches += failed[k];
        $display("%0d cases read", count);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
