// Trim search reset test
`timescale 1ns / 1ps

module sar_reset;

    localparam int ROUNDS = 20;

    logic clk;
    logic rst_n;
    logic start;
    logic dout;
    logic [5:0] trim;
    logic search;
    logic done;

    trim_search search_logic (.*);

    integer unknown_outputs = 0;
    integer draw_seed = 4049;
    integer round_unknown;

    function automatic logic random_bit();
        return logic'($dist_uniform(draw_seed, 0, 1));
    endfunction

    // Count the output bits that are X or Z
    task automatic sample(input string where);
        int count = 0;
        logic [7:0] outputs;
        outputs = {trim, search, done};
        for (int k = 0; k < 8; k++)
            if ($isunknown(outputs[k]))
                count++;
        if (count > 0)
            $display("unknown at %0t, %s: TRIM %b SEARCH %b DONE %b", $realtime, where, trim, search, done);
        unknown_outputs += count;
        round_unknown += count;
    endtask

    // Toggle the free inputs at random during a given time
    task automatic random_inputs(input int steps);
        repeat (steps) begin
            #($dist_uniform(draw_seed, 1, 7));
            clk = random_bit();
            start = random_bit();
            dout = random_bit();
        end
    endtask

    // Release as the sequencer does, with CLK resting low and START low, then clock a few idle cycles
    task automatic release_and_idle(input string where);
        clk = 1'b0;
        start = 1'b0;
        #5 rst_n = 1'b1;
        #5 sample({where, ", after release"});
        repeat (4) begin
            dout = random_bit();
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
        #1 sample({where, ", idle clocks after release"});
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power-up with every input unknown
        clk = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        dout = 1'bx;
        round_unknown = 0;
        #5 rst_n = 1'b0;
        #40 sample("power-up, inputs X, reset low");
        release_and_idle("power-up");
        $display("sar_reset: power-up with inputs X, %0d unknown", round_unknown);

        // Reset with the free inputs at random, and with some left X
        for (int round = 0; round < ROUNDS; round++) begin
            round_unknown = 0;

            // Run a search part way, then reset at a random moment of it
            #7 start = 1'b1;
            #3 clk = 1'b1;
            #5 clk = 1'b0;
            start = 1'b0;
            repeat ($dist_uniform(draw_seed, 0, 7)) begin
                dout = random_bit();
                #5 clk = 1'b1;
                #5 clk = 1'b0;
            end
            #($dist_uniform(draw_seed, 0, 4)) rst_n = 1'b0;

            random_inputs(10);
            if (round % 2 == 1) begin
                clk = 1'bx;
                start = 1'bx;
                dout = 1'bx;
            end
            #10 sample("reset low, inputs toggling");
            release_and_idle("reset");
            $display("sar_reset: round %0d of %0d, %0d unknown", round + 1, ROUNDS, round_unknown);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
