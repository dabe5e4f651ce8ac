`timescale 1ns / 1ps

module channel_stimulus #(
    parameter longint STEP_TIME_NS = 53418
) (
    input  logic [1:0] control,
    output logic [7:0] channel
);

    logic clk;
    logic enable;
    logic rst_n = 1'b1;
    logic [15:0] sample = 16'sd0;
    logic stepped = 1'b0;
    logic sample_load, data, dac_clk, sw_en, bias_en, drive_en, clamp;
    longint step_time_ns;

    // vector bits map to the d_cosim pins in order, most significant first
    assign {clk, enable} = control;
    assign channel = {data, dac_clk, sw_en, bias_en, drive_en, clamp, sample_load, stepped};

    audiodac_logic dut (.*);

    // power-on reset
    // rst_n falls in the inactive region of time zero, after every flop waits for
    // the edge, so the outputs are never unknown
    initial begin
        #0 rst_n = 1'b0;
        #100 rst_n = 1'b1;
    end

    initial
        if (!$value$plusargs("step_time_ns=%d", step_time_ns))
            step_time_ns = STEP_TIME_NS;

    // code step at the first clock from the step time on
    // The new code waits for the next strobe, so the output has less of the
    // 100 us to settle than it would with a step taken at a strobe.
    always_ff @(posedge clk)
        if (!stepped && $time >= step_time_ns) begin
            sample <= 16'sd16384;
            stepped <= 1'b1;
        end

endmodule
