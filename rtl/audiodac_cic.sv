`timescale 1ns / 1ps

module audiodac_cic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic signed [15:0] sample,
    output logic               sample_load,
    output logic signed [15:0] out
);

    logic [6:0] phase;

    logic signed [15:0] comb1_delay;
    logic signed [16:0] comb2_delay;
    logic signed [17:0] comb3_delay;
    logic signed [16:0] comb1;
    logic signed [17:0] comb2;
    logic signed [18:0] comb3;
    logic signed [29:0] stuffed;

    logic signed [29:0] integrator1;
    logic signed [29:0] integrator2;
    logic signed [29:0] integrator3;

    // sample rate strobe
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= '0;
            sample_load <= 1'b0;
        end else if (!run) begin
            phase <= '0;
            sample_load <= 1'b0;
        end else begin
            phase <= phase + 1'b1;
            sample_load <= (phase == 7'd126);
        end

    // combs at 44.1 kHz
    // the combs work straight from the sample port with no output register. A step
    // then completes 256 clocks after it is taken, not 384.
    assign comb1 = sample - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
        end else if (!run) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
        end else if (sample_load) begin
            comb1_delay <= sample;
            comb2_delay <= comb1;
            comb3_delay <= comb2;
        end

    // zero stuffing
    assign stuffed = sample_load ? {{11{comb3[18]}}, comb3} : '0;

    // integrators at 5.6448 MHz, wrapping
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else if (!run) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + stuffed;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end

    // gain of 2^14 removed
    assign out = integrator3[29:14];

endmodule
