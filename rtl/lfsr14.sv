`timescale 1ns/1ps

module lfsr14 (
    input  logic clk,
    input  logic rst_n,
    input  logic step,
    output logic bit_out
);

    logic [13:0] state;

    // x^14 + x^13 + x^12 + x^2 + 1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= 14'd1;
        else if (state == 14'd0)  // lock-up recovery
            state <= 14'd1;
        else if (step)
            state <= {state[12:0], state[13] ^ state[12] ^ state[11] ^ state[1]};
    end

    assign bit_out = state[13];

endmodule
