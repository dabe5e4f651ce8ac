`timescale 1ns / 1ps

module cic_step_test;

    `include "check.svh"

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

    logic signed [15:0] interpolated;
    assign interpolated = dut.interpolated;

    // change the code right after one strobe, so that the CIC takes it at the next
    task automatic step(input logic signed [15:0] code, input string name);
        int settle = -1;
        int wrong = 0;
        logic signed [15:0] previous;
        do @(posedge clk); while (sample_load !== 1'b1);
        #1 sample = code;
        do @(posedge clk); while (sample_load !== 1'b1);
        previous = interpolated;
        for (int clock = 1; clock <= 640; clock++) begin
            @(posedge clk) #1;
            if (interpolated === code && settle < 0)
                settle = clock;
            if (settle >= 0 && interpolated !== code)
                wrong++;
        end
        check({name, "_latency"}, settle == 256,
              $sformatf("from %0d, final %0d reached %0d clocks after the load edge", previous, code, settle));
        check({name, "_holds"}, wrong == 0, $sformatf("%0d clocks off the final value after it", wrong));
    endtask

    // strobe width and spacing over eight strobes
    task automatic strobe_timing();
        int widths_wrong = 0;
        int spacing_wrong = 0;
        int since = -1;
        int width = 0;
        repeat (8 * 128 + 2) begin
            @(posedge clk) #1;
            if (sample_load === 1'b1) begin
                width++;
                if (since >= 0 && since != 128)
                    spacing_wrong++;
                since = 0;
            end else if (width != 0) begin
                if (width != 1)
                    widths_wrong++;
                width = 0;
            end
            if (since >= 0)
                since++;
        end
        check("strobe_timing", widths_wrong == 0 && spacing_wrong == 0,
              $sformatf("%0d strobes not one clock wide, %0d not 128 clocks apart", widths_wrong, spacing_wrong));
    endtask

    initial begin
        #2;
        clk = 1'b0;
        rst_n = 1'b0;
        enable = 1'b0;
        sample = 16'sd0;
        #400 rst_n = 1'b1;
        @(negedge clk) enable = 1'b1;
        repeat (600) @(posedge clk);
        strobe_timing();

        step(16'sd16384, "step_up_half_scale");
        step(-16'sd10923, "step_down_negative");
        step(16'sd32767, "step_up_full_scale");
        step(-16'sd32768, "step_down_full_scale");

        finish_checks();
    end

endmodule
