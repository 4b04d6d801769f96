// Comparator with trim, real-number
`timescale 1ns / 1ps

module comparator_model (
    input  logic       clk,
    input  real        held_mv,
    input  real        ramp_mv,
    input  logic [5:0] trim,
    input  logic       search,
    output logic       dout
);

    // Figures of the transistors, set by the testbench before the first clock
    // The trip is the ramp differential (RAMPN - RAMPP) less the held differential (INN - INP)
    // at which the decision turns high. step_mv[k] is how far setting bit k moves the trip,
    // and half_step_mv how far SEARCH lowers it.
    real offset_mv = 0.0;
    real step_mv [0:5] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real half_step_mv = 0.0;
    real noise_mv = 0.0;
    real decision_ns = 2.0;
    integer seed = 1;

    localparam logic [5:0] MID_CODE = 6'b100000;

    function automatic real trip_mv(input logic [5:0] code, input logic half);
        real trip;
        trip = offset_mv;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            trip += step_mv[bit_index] * (real'(code[bit_index]) - real'(MID_CODE[bit_index]));
        if (half)
            trip -= half_step_mv;
        return trip;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Decide on each rising edge; the SR latch holds the last decision
    real overdrive_mv;

    initial dout = 1'b0;

    always @(posedge clk) begin
        overdrive_mv = ramp_mv - held_mv - trip_mv(trim, search) + noise_mv * gaussian();
        dout <= #(decision_ns) (overdrive_mv > 0.0);
    end

endmodule
