`timescale 1ns / 1ps

module reset_test;

    `include "check.svh"

    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic [15:0] sample = 16'sd16384;
    logic sample_load, data, dac_clk, sw_en, bias_en, drive_en, clamp;
    // volume, mute and test tone held off
    logic [6:0] volume = 7'd0;
    logic mute = 1'b0;
    logic test_tone = 1'b0;

    audiodac_logic dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    logic [6:0] outputs;
    assign outputs = {sample_load, data, dac_clk, sw_en, bias_en, drive_en, clamp};

    int looks;
    int unknowns;

    // both clock phases, 1 ns after each edge
    task automatic watch(input int cycles);
        looks = 0;
        unknowns = 0;
        repeat (cycles) begin
            @(posedge clk) #1;
            looks++;
            if ($isunknown(outputs)) unknowns++;
            @(negedge clk) #1;
            looks++;
            if ($isunknown(outputs)) unknowns++;
        end
    endtask

    initial begin
        // inputs leave x at 2 ns, so the reset is an edge in simulation
        #2;
        rst_n = 1'b0;
        enable = 1'b0;
        #1;
        check("reset_asserted", !$isunknown(outputs) && outputs == 7'b0000001,
              $sformatf("outputs %b with rst_n low", outputs));

        repeat (3) @(posedge clk);
        #20 rst_n = 1'b1;

        watch(20);
        check("off_known", unknowns == 0, $sformatf("%0d of %0d looks unknown", unknowns, looks));
        check("off_values", outputs == 7'b0000001, $sformatf("outputs %b", outputs));

        #30 enable = 1'b1;
        wait (bias_en === 1'b1);
        watch(64);
        check("wake_known", unknowns == 0, $sformatf("%0d of %0d looks unknown", unknowns, looks));
        check("wake_state", clamp === 1'b1 && sw_en === 1'b1, $sformatf("outputs %b", outputs));

        wait (clamp === 1'b0);
        watch(600);
        check("run_known", unknowns == 0, $sformatf("%0d of %0d looks unknown", unknowns, looks));

        #40 enable = 1'b0;
        #1;
        watch(20);
        check("off_again_known", unknowns == 0, $sformatf("%0d of %0d looks unknown", unknowns, looks));
        check("off_again_values", outputs == 7'b0000001, $sformatf("outputs %b", outputs));

        finish_checks();
    end

endmodule
