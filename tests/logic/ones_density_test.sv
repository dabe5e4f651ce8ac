`timescale 1ns / 1ps

module ones_density_test;

    `include "check.svh"

    localparam int CLOCKS = 4096;

    logic clk;
    logic rst_n;
    logic enable;
    logic [15:0] sample;
    logic sample_load, data, dac_clk, sw_en, bias_en, drive_en, clamp;
    // volume, mute and test tone held off
    logic [6:0] volume = 7'd0;
    logic mute = 1'b0;
    logic test_tone = 1'b0;

    audiodac_logic dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // the CIC has settled 384 clocks after the code changes
    task automatic density(input logic signed [15:0] code, input real expected, input string name);
        int ones = 0;
        real measured;
        sample = code;
        repeat (1024) @(posedge clk);
        repeat (CLOCKS) begin
            @(posedge clk) #1;
            if (data === 1'b1)
                ones++;
        end
        measured = real'(ones) / CLOCKS;
        check(name, measured >= expected - 0.005 * expected && measured <= expected + 0.005 * expected,
              $sformatf("%0d ones in %0d clocks, density %.5f, expected %.4f", ones, CLOCKS, measured, expected));
    endtask

    initial begin
        #2;
        clk = 1'b0;
        rst_n = 1'b0;
        enable = 1'b0;
        sample = 16'sd0;
        #400 rst_n = 1'b1;
        @(negedge clk) enable = 1'b1;
        wait (clamp === 1'b0);

        density(16'sd16384, 0.75, "density_half_scale");
        density(-16'sd16384, 0.25, "density_negative_half_scale");
        density(16'sd0, 0.5, "density_mid_scale");

        // full-scale codes drive both integrators into saturation
        density(16'sd32767, 32767.0 / 32768.0, "density_positive_full_scale");
        density(-16'sd32768, 0.0, "density_negative_full_scale");
        density(16'sd16384, 0.75, "density_half_scale_after_overload");

        finish_checks();
    end

endmodule
