`timescale 1ns / 1ps

module audiodac_clock_gate (
    input  logic clk,
    input  logic clear_n,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    // The latch is the kit's reset latch, because gated_clk must fall even with
    // clk stopped high and synthesis folds the clear of a behavioural latch into
    // its gate. The gate is a kit cell too, so that the flow finds it by name.
    // enable latch, open while clk is low
    sg13g2_dllrq_1 latch (
        .D       (enable),
        .GATE_N  (clk),
        .RESET_B (clear_n),
        .Q       (enable_latched)
    );

    // clock gate
    sg13g2_and2_1 gate (
        .A (clk),
        .B (enable_latched),
        .X (gated_clk)
    );

endmodule
