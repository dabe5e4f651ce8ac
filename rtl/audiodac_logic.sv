`timescale 1ns / 1ps

module audiodac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] sample,
    input  logic [6:0]  volume,
    input  logic        mute,
    input  logic        test_tone,
    output logic        sample_load,
    output logic        data,
    output logic        dac_clk,
    output logic        sw_en,
    output logic        bias_en,
    output logic        drive_en,
    output logic        clamp
);

    logic clear_n;
    logic active;
    logic signed [15:0] tone;
    logic signed [15:0] source;
    logic signed [15:0] scaled;
    logic signed [15:0] interpolated;
    logic modulator_bit;

    audiodac_sequencer sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (enable),
        .clear_n  (clear_n),
        .active   (active),
        .sw_en    (sw_en),
        .bias_en  (bias_en),
        .drive_en (drive_en),
        .clamp    (clamp)
    );

    // test tone in place of the sample
    audiodac_tone test_tone_table (
        .clk    (clk),
        .rst_n  (rst_n),
        .run    (active & test_tone),
        .strobe (sample_load),
        .tone   (tone)
    );

    assign source = test_tone ? tone : sample;

    // volume and mute at the comb input
    audiodac_volume volume_control (
        .clk    (clk),
        .rst_n  (rst_n),
        .run    (active),
        .strobe (sample_load),
        .volume (volume),
        .mute   (mute),
        .sample (source),
        .scaled (scaled)
    );

    audiodac_cic cic (
        .clk         (clk),
        .rst_n       (rst_n),
        .run         (active),
        .sample      (scaled),
        .sample_load (sample_load),
        .out         (interpolated)
    );

    audiodac_modulator modulator (
        .clk     (clk),
        .rst_n   (rst_n),
        .run     (active),
        .u       (interpolated),
        .bit_out (modulator_bit)
    );

    // bit stream register
    // dac_clk clocks data, so that its first bit leaves with the first dac_clk pulse,
    // one clock after sw_en, and the flow times the gate that makes dac_clk as a
    // clock gate, which OpenSTA does only for a gate that clocks a register.
    always_ff @(posedge dac_clk or negedge clear_n)
        if (!clear_n)
            data <= 1'b0;
        else
            data <= active & modulator_bit;

    audiodac_clock_gate clock_gate (
        .clk       (clk),
        .clear_n   (clear_n),
        .enable    (sw_en),
        .gated_clk (dac_clk)
    );

endmodule
