// Huacol column, real-number
`timescale 1ns / 1ps

module huacol_model;

    localparam real CLOCK_NS = 10.0;
    localparam real LSB_MV = 500.0 / 128;
    localparam int RAMP_STEPS = 128;
    localparam int DUMMY_CYCLES = 3;
    localparam int SEARCH_DECISIONS = 6;
    localparam real DECISION_READ_NS = 9.0;
    localparam int PARAMETER_COUNT = 13;

    // Column figures from the parameter file
    real cds_gain;
    real pedestal_mv;
    real held_noise_mv;

    // Row state
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    real held_mv = 0.0;
    real ramp_mv = 0.0;
    logic [5:0] trim;
    logic search;
    logic done;
    logic dout;
    logic decision;

    comparator_model comparator (
        .clk(clk), .held_mv(held_mv), .ramp_mv(ramp_mv), .trim(trim), .search(search), .dout(dout)
    );

    trim_search search_logic (
        .clk(clk), .rst_n(rst_n), .start(start), .dout(dout), .trim(trim), .search(search), .done(done)
    );

    // Read the parameter file, one "key = value" a line
    task automatic read_parameters(input string path);
        integer file;
        integer count;
        integer number;
        string line;
        logic [8*32-1:0] key;
        logic [8*32-1:0] rest;
        real value;
        logic [PARAMETER_COUNT-1:0] seen;
        int index;

        seen = '0;
        number = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open the parameter file %s", path);
        while ($fgets(line, file) != 0) begin
            number++;
            if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#")
                continue;
            // A third field means the value did not end the line, as in "0.8 V/mV" or "25.6.3x"
            count = $sscanf(line, "%s = %f %s", key, value, rest);
            if (count != 2)
                $fatal(1, "model: %s:%0d is not a key = value line: %s", path, number, line);
            index = -1;
            case (key)
                "cds_gain":      begin cds_gain = value; index = 0; end
                "pedestal_mv":   begin pedestal_mv = value; index = 1; end
                "held_noise_mv": begin held_noise_mv = value; index = 2; end
                "offset_mv":     begin comparator.offset_mv = value; index = 3; end
                "step0_mv":      begin comparator.step_mv[0] = value; index = 4; end
                "step1_mv":      begin comparator.step_mv[1] = value; index = 5; end
                "step2_mv":      begin comparator.step_mv[2] = value; index = 6; end
                "step3_mv":      begin comparator.step_mv[3] = value; index = 7; end
                "step4_mv":      begin comparator.step_mv[4] = value; index = 8; end
                "step5_mv":      begin comparator.step_mv[5] = value; index = 9; end
                "half_step_mv":  begin comparator.half_step_mv = value; index = 10; end
                "decision_ns":   begin comparator.decision_ns = value; index = 11; end
                "noise_mv":      begin comparator.noise_mv = value; index = 12; end
                default: $fatal(1, "model: %s:%0d has the unknown key %s", path, number, key);
            endcase
            if (seen[index])
                $fatal(1, "model: %s:%0d sets %s a second time", path, number, key);
            seen[index] = 1'b1;
        end
        $fclose(file);
        if (seen != '1)
            $fatal(1, "model: %s lacks a parameter (found %b of %0d)", path, seen, PARAMETER_COUNT);
        if (cds_gain <= 0.0 || cds_gain >= 1.0)
            $fatal(1, "model: cds_gain %f lies outside 0 to 1", cds_gain);
        if (comparator.decision_ns <= 0.0 || comparator.decision_ns >= CLOCK_NS / 2)
            $fatal(1, "model: decision_ns %f does not fit in the high half of the clock", comparator.decision_ns);
        if (held_noise_mv < 0.0 || comparator.noise_mv < 0.0)
            $fatal(1, "model: a noise figure is negative");
    endtask

    // Run one clock cycle and sample DOUT where the column bench reads it
    task automatic cycle();
        clk = 1'b1;
        #(CLOCK_NS / 2);
        clk = 1'b0;
        #(DECISION_READ_NS - CLOCK_NS / 2);
        decision = dout;
        #(CLOCK_NS - DECISION_READ_NS);
    endtask

    string parameter_path;
    real swing_mv;
    integer seed;
    integer held_seed;
    integer rows;
    integer code;
    bit noiseless;

    initial begin
        if (!$value$plusargs("parameters=%s", parameter_path))
            $fatal(1, "model: no +parameters=FILE");
        if (!$value$plusargs("swing_mv=%f", swing_mv))
            $fatal(1, "model: no +swing_mv=NUMBER");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "model: no +seed=NUMBER");
        if (!$value$plusargs("rows=%d", rows))
            rows = 1;
        noiseless = $test$plusargs("noiseless");
        read_parameters(parameter_path);

        // Seed the two noise sources apart
        // Streams from neighbouring seeds start nearly alike, so the held draw takes a scrambled seed.
        comparator.seed = seed;
        held_seed = seed * 7919 + 104729;
        if (noiseless) begin
            comparator.noise_mv = 0.0;
            held_noise_mv = 0.0;
        end

        // Release the search from reset
        #10 rst_n = 1'b0;
        #40 rst_n = 1'b1;

        for (int row = 0; row < rows; row++) begin

            // Search for the trim code with a zero held input and RAMPP at VCM
            held_mv = 0.0;
            ramp_mv = 0.0;
            repeat (DUMMY_CYCLES) cycle();
            start = 1'b1;
            cycle();
            start = 1'b0;
            repeat (SEARCH_DECISIONS) cycle();
            if (!done || search)
                $fatal(1, "model: the search did not finish in %0d decisions", SEARCH_DECISIONS);

            // Hold the sampled pair and settle before step 0
            held_mv = cds_gain * swing_mv + pedestal_mv + held_noise_mv * ($dist_normal(held_seed, 0, 1000000) / 1.0e6);
            repeat (DUMMY_CYCLES) cycle();

            // Step the ramp, each step while CLK is low
            code = -1;
            for (int step = 0; step < RAMP_STEPS; step++) begin
                ramp_mv = (step + 0.5) * LSB_MV;
                cycle();
                if (decision === 1'b1 && code < 0)
                    code = step;
            end
            ramp_mv = 0.0;

            if (code < 0)
                $display("model: failed conversion, no high decision in %0d ramp steps", RAMP_STEPS);
            $display("code = %0d", code);
            $display("held_mv = %.6f", held_mv);
            $display("trim_code = %0d", trim);
            $display("offset_after_trim_mv = %.6f", comparator.trip_mv(trim, 1'b0));
        end
        $finish(0);
    end

endmodule
