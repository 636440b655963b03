// =============================================================================
// logic_tb.sv    Self-checking bench of the calibration logic
// =============================================================================
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD     = 125.0;
    localparam real DEADLINE   = 2000.0;   // ns from the release of rst_n

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       done = 1'b1;
    logic       meta = 1'b0;
    logic [4:0] code;
    logic       res_pos, res_neg, cal_done, cal_error;

    calibration dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ---- channel model ----------------------------------------------------------
    // A trial trips the detector when the ramp code exceeds the last code that
    // does not trip, one for each residue sign. A stuck trial never ends.
    int  keep_pos, keep_neg;
    bit  stuck;

    always @(posedge clk) begin
        done <= 1'b0;
        #20;
        if (!(stuck && (res_pos || res_neg))) begin
            meta <= res_pos ? (int'(code) > keep_pos) : res_neg ? (int'(code) > keep_neg) : 1'b0;
            done <= 1'b1;
        end
    end

    // ---- reference ------------------------------------------------------------------
    // With a trial that gives no result only cal_error is defined.
    function automatic int clip(int value);
        return value < 0 ? 0 : value > 31 ? 31 : value;
    endfunction

    task automatic expected(input int pos, neg, input bit no_result,
                            output int final_code, output bit error);
        int search_pos, search_neg;
        search_pos = clip(pos);
        search_neg = clip(neg);
        // mean of the two trip codes, search + 1/2 each, a tie rounded down
        final_code = (search_pos + search_neg + 1) / 2;
        error = no_result
             || search_pos == 0 || search_pos == 31 || search_neg == 0 || search_neg == 31;
    endtask

    // ---- unknown outputs ------------------------------------------------------------------
    // Counted under reset and on every clock edge once reset has been applied.
    int  reset_unknowns = 0;
    bit  was_reset = 1'b0;

    always @(posedge clk) if (!rst_n) was_reset = 1'b1;

    always @(clk)
        if (was_reset && (^{code, res_pos, res_neg, cal_done, cal_error}) === 1'bx) begin
            if (reset_unknowns == 0) $display("first unknown output at %0t", $time);
            reset_unknowns += 1;
        end

    // ---- one calibration ---------------------------------------------------------------
    int failures = 0;
    int cases = 0;

    task automatic run(input int pos, neg, input bit no_result, input real phase);
        int  want_code;
        bit  want_error;
        real release_time;

        keep_pos = pos;
        keep_neg = neg;
        stuck = no_result;
        expected(pos, neg, no_result, want_code, want_error);

        rst_n = 1'b0;
        #(3 * PERIOD + phase);
        rst_n = 1'b1;
        release_time = $realtime;

        fork
            wait (cal_done);
            #(DEADLINE);
        join_any
        disable fork;

        cases += 1;
        if (!cal_done || $realtime - release_time > DEADLINE) begin
            failures += 1;
            $display("case %0d/%0d: calibration not done within %0.0f ns", pos, neg, DEADLINE);
        end else if (cal_error !== want_error || (!no_result && code !== want_code)) begin
            failures += 1;
            $display("case %0d/%0d stuck %0d: code %0d error %0d, expected %0d and %0d",
                     pos, neg, no_result, code, cal_error, want_code, want_error);
        end
        #(2 * PERIOD);
    endtask

    // ---- cases -------------------------------------------------------------------------
    initial begin
        int seed = 7;
        int pos, neg;

        // reset is asserted by an edge, as a power-on reset would be
        #1;
        run(15, 15, 0, 0.0);
        run(14, 17, 0, 31.0);
        run(17, 14, 0, 62.0);
        run(1, 1, 0, 10.0);        // search results of 1
        run(1, 2, 0, 90.0);
        run(0, 5, 0, 45.0);        // search ends at 0
        run(0, 0, 0, 15.0);        // both at 0
        run(6, -1, 0, 5.0);        // never trips on one side below code 0
        run(31, 28, 0, 70.0);      // never trips at 31
        run(40, 40, 0, 20.0);
        run(24, 26, 0, 100.0);
        run(31, 31, 0, 35.0);      // largest sum
        run(16, 15, 0, 80.0);      // sum of 32, a tie
        run(12, 12, 1, 50.0);      // a trial with no result
        // declared outside the loop, since an initialiser in it runs once
        repeat (20) begin
            pos = $unsigned($random(seed)) % 34 - 1;
            neg = $unsigned($random(seed)) % 34 - 1;
            run(pos, neg, 0, real'($unsigned($random(seed)) % 125));
        end

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
