`timescale 1ns / 1ps

module idle_pattern_test;

    `include "check.svh"

    localparam int PULSES = 1024;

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

    bit running = 1'b1;

    always begin
        if (running)
            #(CLOCK_PERIOD / 2) clk = ~clk;
        else
            @(running);
    end

    // data as the analog side retimes it, on the falling edge of dac_clk
    task automatic expect_idle(input string name);
        int errors = 0;
        int ones = 0;
        logic expected = 1'b1;
        logic first;
        @(negedge clk) enable = 1'b1;
        for (int pulse = 0; pulse < PULSES; pulse++) begin
            @(negedge dac_clk);
            if (pulse == 0)
                first = data;
            if (data !== expected)
                errors++;
            if (data === 1'b1)
                ones++;
            expected = ~expected;
        end
        check(name, errors == 0 && first === 1'b1,
              $sformatf("first bit %b, %0d of %0d bits off 1010, %0d ones", first, errors, PULSES, ones));
    endtask

    initial begin
        #2;
        clk = 1'b0;
        rst_n = 1'b0;
        enable = 1'b0;
        sample = 16'sd0;
        #400 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        expect_idle("idle_after_reset");

        // off with the clock running, after a half-scale code
        sample = 16'sd16384;
        repeat (2000) @(posedge clk);
        enable = 1'b0;
        sample = 16'sd0;
        repeat (10) @(posedge clk);
        expect_idle("idle_after_enable");

        // off with the clock stopped, after a negative code
        sample = -16'sd12000;
        repeat (2000) @(posedge clk);
        running = 1'b0;
        #300 enable = 1'b0;
        sample = 16'sd0;
        #300 running = 1'b1;
        expect_idle("idle_after_stopped_clock");

        finish_checks();
    end

endmodule
