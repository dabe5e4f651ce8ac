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
    // volume, mute and test tone held off
    logic [6:0] volume = 7'd0;
    logic mute = 1'b0;
    logic test_tone = 1'b0;
    longint step_time_ns;

    // tone mode, by plusargs, with the model's own tone samples
    import audiodac_model_pkg::PI, audiodac_model_pkg::FULL_SCALE, audiodac_model_pkg::quantize;
    localparam real SAMPLE_HZ = 44100.0;
    logic tone_mode = 1'b0;
    real tone_hz, tone_dbfs, tone_amplitude;
    longint sample_index = 0;
    int bits_file = 0;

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

    initial begin
        if (!$value$plusargs("step_time_ns=%d", step_time_ns))
            step_time_ns = STEP_TIME_NS;
        if ($value$plusargs("tone_hz=%f", tone_hz)) begin
            tone_mode = 1'b1;
            if (!$value$plusargs("tone_dbfs=%f", tone_dbfs))
                $fatal(1, "tone_dbfs missing");
            tone_amplitude = FULL_SCALE * 10.0 ** (tone_dbfs / 20.0);
            $display("stimulus: tone of %.3f Hz at %.2f dBFS", tone_hz, tone_dbfs);
        end
        // ngspice reads a word after an equals sign in sim_args as a parameter,
        // so the bits file takes a fixed name under a plain flag
        if ($test$plusargs("tone_bits")) begin
            bits_file = $fopen("tone_bits.txt", "w");
            if (bits_file == 0)
                $fatal(1, "cannot write tone_bits.txt");
        end
    end

    // next tone sample at each strobe, or the code step at the first clock from the step time on
    // The new code waits for the next strobe, so the output has less of the
    // 100 us to settle than it would with a step taken at a strobe.
    always_ff @(posedge clk)
        if (tone_mode) begin
            if (sample_load) begin
                sample <= quantize(tone_amplitude
                    * $sin(2.0 * PI * tone_hz * real'(sample_index + 1) / SAMPLE_HZ));
                sample_index <= sample_index + 1;
            end
        end else if (!stepped && $time >= step_time_ns) begin
            sample <= 16'sd16384;
            stepped <= 1'b1;
        end

    // The switch retimes data on the falling edge of dac_clk, so each bit it takes
    // goes to tone_bits.txt with that edge's time in ns. The file is flushed at
    // each line because ngspice ends the run without closing it.
    always @(negedge dac_clk)
        if (bits_file != 0 && sw_en) begin
            $fwrite(bits_file, "%.4f %0d\n", $realtime, data);
            $fflush(bits_file);
        end

endmodule
