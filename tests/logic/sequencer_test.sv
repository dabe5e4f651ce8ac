`timescale 1ns / 1ps

module sequencer_test;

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

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    realtime enable_time, bias_time, sw_time, drive_time, release_time, dac_clk_time;

    always @(posedge enable) enable_time = $realtime;
    always @(posedge bias_en) bias_time = $realtime;
    always @(posedge sw_en) sw_time = $realtime;
    always @(posedge drive_en) drive_time = $realtime;
    always @(negedge clamp) release_time = $realtime;
    always @(posedge dac_clk) if (dac_clk_time < bias_time) dac_clk_time = $realtime;

    function automatic real cycles(input realtime start, input realtime stop);
        return (stop - start) / CLOCK_PERIOD;
    endfunction

    // enable lands at a different phase of clk in each wake-up
    task automatic wake(input real phase, input string name);
        real to_bias, to_drive, to_release, to_dac_clk;
        @(posedge clk);
        #(phase * CLOCK_PERIOD) enable = 1'b1;
        wait (bias_en === 1'b1);
        check({name, "_early_outputs"}, drive_en === 1'b0 && clamp === 1'b1,
              $sformatf("drive_en %b clamp %b at bias_en", drive_en, clamp));
        wait (clamp === 1'b0);
        repeat (3) @(posedge clk);

        to_bias = cycles(enable_time, bias_time);
        to_drive = cycles(bias_time, drive_time);
        to_release = cycles(bias_time, release_time);
        to_dac_clk = cycles(sw_time, dac_clk_time);
        check({name, "_bias_en"}, to_bias >= 2.0 && to_bias <= 3.0,
              $sformatf("%.3f clocks after enable", to_bias));
        check({name, "_sw_en"}, sw_time == bias_time,
              $sformatf("%.3f clocks from bias_en", cycles(bias_time, sw_time)));
        check({name, "_drive_en"}, to_drive > 39.99 && to_drive < 40.01,
              $sformatf("%.3f clocks after bias_en", to_drive));
        check({name, "_clamp_release"}, to_release > 71.99 && to_release < 72.01,
              $sformatf("%.3f clocks after bias_en", to_release));
        check({name, "_first_dac_clk"}, to_dac_clk > 0.99 && to_dac_clk < 1.01,
              $sformatf("%.3f clocks after sw_en", to_dac_clk));

        @(negedge clk) enable = 1'b0;
        #1;
        check({name, "_disable"}, {sw_en, bias_en, drive_en, clamp} === 4'b0001,
              $sformatf("sw_en bias_en drive_en clamp = %b", {sw_en, bias_en, drive_en, clamp}));
        repeat (5) @(posedge clk);
    endtask

    initial begin
        #2;
        clk = 1'b0;
        rst_n = 1'b0;
        enable = 1'b0;
        #400 rst_n = 1'b1;

        wake(0.05, "wake_early_phase");
        wake(0.45, "wake_mid_phase");
        wake(0.95, "wake_late_phase");

        finish_checks();
    end

endmodule
