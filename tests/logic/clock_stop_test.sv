`timescale 1ns / 1ps

module clock_stop_test;

    `include "check.svh"

    logic clk;
    logic rst_n;
    logic enable;
    logic [15:0] sample = 16'sd0;
    logic sample_load, data, dac_clk, sw_en, bias_en, drive_en, clamp;
    // volume, mute and test tone held off
    logic [6:0] volume = 7'd0;
    logic mute = 1'b0;
    logic test_tone = 1'b0;

    audiodac_logic dut (.*);

    bit running = 1'b1;

    // the stop takes effect at once, not after the half period in progress
    always begin
        if (running) begin
            #(CLOCK_PERIOD / 2);
            if (running)
                clk = ~clk;
        end else begin
            @(running);
        end
    end

    logic [5:0] channel;
    assign channel = {data, dac_clk, sw_en, bias_en, drive_en, clamp};

    task automatic wake_to_run();
        running = 1'b1;
        @(negedge clk) enable = 1'b1;
        wait (clamp === 1'b0);
        repeat (10) @(posedge clk);
    endtask

    // stop clk at the given level while data is high, then drop enable
    task automatic stop_and_disable(input logic level, input string name);
        if (level) begin
            do @(posedge clk) #1; while (data !== 1'b1);
        end else begin
            do @(negedge clk) #1; while (data !== 1'b1);
        end
        running = 1'b0;
        #5;
        check({name, "_running_before"},
              clk === level && dac_clk === level && data === 1'b1 && clamp === 1'b0,
              $sformatf("clk %b dac_clk %b data %b clamp %b", clk, dac_clk, data, clamp));
        #500 enable = 1'b0;
        #1000;
        check({name, "_off_outputs"}, channel === 6'b000001,
              $sformatf("data dac_clk sw_en bias_en drive_en clamp = %b", channel));
    endtask

    initial begin
        #2;
        clk = 1'b0;
        rst_n = 1'b0;
        enable = 1'b0;
        #400 rst_n = 1'b1;

        wake_to_run();
        stop_and_disable(1'b1, "stopped_high");

        wake_to_run();
        check("restart_after_stop", clamp === 1'b0 && bias_en === 1'b1 && drive_en === 1'b1,
              $sformatf("clamp %b bias_en %b drive_en %b", clamp, bias_en, drive_en));
        stop_and_disable(1'b0, "stopped_low");

        finish_checks();
    end

endmodule
