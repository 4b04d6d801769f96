// Trim search testbench
`timescale 1ns / 1ps

module sar_bench;

    localparam int SEARCHES = 400;
    localparam int RESET_EVERY = 25;
    localparam real HALF_PERIOD_NS = 5.0;
    localparam real BIT0_STEP_MV = 0.8;
    localparam real STEP_SPREAD = 0.03;
    localparam real HALF_STEP_SPREAD = 0.05;
    localparam real OFFSET_RANGE_MV = 36.0;
    localparam real END_MARGIN_MV = 0.5;
    localparam logic [5:0] MID_CODE = 6'b100000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic dout;
    logic [5:0] trim;
    logic search;
    logic done;
    real held_mv = 0.0;
    real ramp_mv = 0.0;

    trim_search search_logic (.*);

    comparator_model comparator (
        .clk, .held_mv, .ramp_mv, .trim, .search, .dout
    );

    integer failures = 0;
    integer draw_seed = 20261;
    integer reported = 0;

    task automatic fail(input string message);
        failures++;
        // Print the first failures in full, then only count them
        if (reported < 20) begin
            $display("FAIL at %0t: %s", $realtime, message);
            reported++;
        end
    endtask

    // Watch the outputs against the clock
    realtime last_fall_ns = -1.0;
    integer decisions = 0;
    integer search_rises = 0;

    always @(negedge clk) last_fall_ns = $realtime;

    always @(posedge clk) if (search === 1'b1) decisions++;

    always @(trim or search) begin
        if (rst_n !== 1'b0 && $realtime != last_fall_ns)
            fail($sformatf("TRIM %b or SEARCH %b changed off a falling clock edge", trim, search));
    end

    always @(posedge search) search_rises++;

    // Draw one column
    real offset_mv;
    real step_mv [0:5];
    real half_step_mv;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $dist_uniform(draw_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real gaussian();
        return $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic draw_column();
        offset_mv = uniform(-OFFSET_RANGE_MV, OFFSET_RANGE_MV);
        for (int k = 0; k < 6; k++)
            step_mv[k] = (2.0 ** k) * BIT0_STEP_MV * (1.0 + STEP_SPREAD * gaussian());
        half_step_mv = 0.5 * step_mv[0] * (1.0 + HALF_STEP_SPREAD * gaussian());

        comparator.offset_mv = offset_mv;
        for (int k = 0; k < 6; k++)
            comparator.step_mv[k] = step_mv[k];
        comparator.half_step_mv = half_step_mv;
    endtask

    // Trip of a code, without the half step
    function automatic real trip_mv(input int code);
        real trip = offset_mv;
        for (int k = 0; k < 6; k++)
            trip += step_mv[k] * (real'((code >> k) & 1) - real'(MID_CODE[k]));
        return trip;
    endfunction

    // Rank of a code among all codes ordered by trip
    function automatic int trip_rank(input int code);
        int rank = 0;
        for (int other = 0; other < 64; other++)
            if (trip_mv(other) < trip_mv(code) || (trip_mv(other) == trip_mv(code) && other < code))
                rank++;
        return rank;
    endfunction

    function automatic int nearest_code();
        int best = 0;
        for (int code = 1; code < 64; code++)
            if ($abs(trip_mv(code)) < $abs(trip_mv(best)))
                best = code;
        return best;
    endfunction

    // Code that the sign-only search must keep, with the half step lowering every trip it tests
    function automatic int rounding_code();
        int code = 0;
        for (int k = 5; k >= 0; k--)
            if (trip_mv(code | (1 << k)) - half_step_mv < 0.0)
                code |= 1 << k;
        return code;
    endfunction

    // Check one finished search
    // Where the steps of a carry overlap, the codes on either side swap their order of trip,
    // so "next to the nearest code" is taken in the order of trip, which is code order elsewhere.
    task automatic check_search(input int index);
        int best;
        best = nearest_code();

        if (done !== 1'b1 || search !== 1'b0)
            fail($sformatf("search %0d left DONE %b and SEARCH %b", index, done, search));
        if (decisions != 6)
            fail($sformatf("search %0d held SEARCH high for %0d decisions", index, decisions));
        if (search_rises != 1)
            fail($sformatf("search %0d raised SEARCH %0d times", index, search_rises));
        if ($isunknown(trim)) begin
            fail($sformatf("search %0d ended on TRIM %b", index, trim));
        end else if (trip_mv(0) - half_step_mv > END_MARGIN_MV) begin
            if (trim != 6'd0)
                fail($sformatf("search %0d, offset %.2f mV beyond the span, ended on %0d, not 0",
                               index, offset_mv, trim));
        end else if (trip_mv(63) - half_step_mv < -END_MARGIN_MV) begin
            if (trim != 6'd63)
                fail($sformatf("search %0d, offset %.2f mV beyond the span, ended on %0d, not 63",
                               index, offset_mv, trim));
        end else if ((trip_rank(trim) - trip_rank(best)) > 1 || (trip_rank(best) - trip_rank(trim)) > 1) begin
            fail($sformatf("search %0d, offset %.2f mV, ended on %0d (trip %.2f mV), nearest %0d (trip %.2f mV)",
                           index, offset_mv, trim, trip_mv(trim), best, trip_mv(best)));
        end
        if (!$isunknown(trim) && trim != rounding_code())
            fail($sformatf("search %0d, offset %.2f mV, ended on %0d where the rounding search keeps %0d",
                           index, offset_mv, trim, rounding_code()));
    endtask

    // Clock and sequencer
    task automatic clock_cycle();
        #(HALF_PERIOD_NS) clk = 1'b1;
        #(HALF_PERIOD_NS) clk = 1'b0;
    endtask

    task automatic apply_reset();
        #10 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        #20;
    endtask

    // Three dummy cycles, START across the fourth falling edge, six decisions, then CLK rests low
    task automatic run_search();
        decisions = 0;
        search_rises = 0;
        repeat (3) clock_cycle();
        #2 start = 1'b1;
        #(HALF_PERIOD_NS - 2.0) clk = 1'b1;
        #(HALF_PERIOD_NS) clk = 1'b0;
        #(HALF_PERIOD_NS) clk = 1'b1;
        #(HALF_PERIOD_NS - 2.0) start = 1'b0;
        #2 clk = 1'b0;
        repeat (5) clock_cycle();
        #20;
    endtask

    integer beyond = 0;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Decide without noise, so each search has one right answer
        comparator.noise_mv = 0.0;
        comparator.decision_ns = 3.5;

        $display("sar_bench: %0d searches, steps %.1f mV x 2^k with %.0f%% spread",
                 SEARCHES, BIT0_STEP_MV, 100.0 * STEP_SPREAD);

        for (int index = 0; index < SEARCHES; index++) begin
            if (index % RESET_EVERY == 0)
                apply_reset();
            draw_column();
            if (trip_mv(0) - half_step_mv > END_MARGIN_MV || trip_mv(63) - half_step_mv < -END_MARGIN_MV)
                beyond++;
            run_search();
            check_search(index);
            if ((index + 1) % 50 == 0)
                $display("sar_bench: %0d searches, %0d beyond the span, %0d failures",
                         index + 1, beyond, failures);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
