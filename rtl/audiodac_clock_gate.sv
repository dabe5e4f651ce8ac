`timescale 1ns / 1ps

module audiodac_clock_gate (
    input  logic clk,
    input  logic clear_n,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    // the latch has a reset of its own because gated_clk must fall even with clk stopped high
    always_latch
        if (!clear_n)
            enable_latched = 1'b0;
        else if (!clk)
            enable_latched = enable;

    assign gated_clk = clk & enable_latched;

endmodule
