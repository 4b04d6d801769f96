// Offset trim search
`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dout,
    output logic [5:0] trim,
    output logic       search,
    output logic       done
);

    logic [5:0] trial;

    // DOUT settles while CLK is high, so every register moves on the falling edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim   <= 6'b100000;
            trial  <= 6'b000000;
            search <= 1'b0;
            done   <= 1'b0;
        end else if (start && !search) begin
            trim   <= 6'b100000;
            trial  <= 6'b100000;
            search <= 1'b1;
            done   <= 1'b0;
        end else if (search) begin
            // Keep the bit under trial on a high decision, then try the next one
            trim  <= (dout ? trim : trim & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                search <= 1'b0;
                done   <= 1'b1;
            end
        end
    end

endmodule
