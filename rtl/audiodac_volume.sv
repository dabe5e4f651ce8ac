`timescale 1ns / 1ps

module audiodac_volume (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               strobe,
    input  logic [6:0]         volume,
    input  logic               mute,
    input  logic signed [15:0] sample,
    output logic signed [15:0] scaled
);

    // settings 0 to 127 in 0.5 dB steps, and one more for zero
    localparam logic [7:0] ZERO = 8'd128;

    logic [7:0] gain;
    logic [7:0] target;
    logic started;
    logic [1:0] samples;
    logic [18:0] coefficient;
    logic signed [35:0] product;
    logic signed [35:0] rounded;

    assign target = mute ? ZERO : {1'b0, volume};

    // gain register
    // It loads its target until the first sample after run is taken, so that a
    // channel starts at its volume with no fade, and ramps one step every four
    // samples after that. The sample count waits at its last value while the gain
    // rests, so that a ramp takes its first step at the next sample.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gain <= '0;
            started <= 1'b0;
            samples <= '1;
        end else if (!run) begin
            gain <= target;
            started <= 1'b0;
            samples <= '1;
        end else if (!started) begin
            gain <= target;
            started <= strobe;
        end else if (strobe) begin
            if (gain == target)
                samples <= '1;
            else
                samples <= samples + 1'b1;
            if (samples == 2'd3) begin
                if (gain < target)
                    gain <= gain + 1'b1;
                else if (gain > target)
                    gain <= gain - 1'b1;
            end
        end

    audiodac_gain_table coefficients (
        .setting     (gain[6:0]),
        .coefficient (coefficient)
    );

    // 16 by 19 product, rounded to nearest at bit 18
    // Unity is exactly 2^18, so 0 dB passes every sample unchanged.
    assign product = sample * $signed({1'b0, gain[7] ? 19'd0 : coefficient});
    assign rounded = product + 36'sd131072;
    assign scaled = rounded[33:18];

endmodule
