`timescale 1ns / 1ps

// The landed logic drives the switch, noise and filter models. Modes, each a plusarg:
//   +mode_tone  a sine of tone_dbfs at tone_hz as 16-bit samples
//   +mode_step  mid-scale, then half scale from the first strobe after step_period
//   +mode_sine  a sine of sine_volts at sine_hz straight into the filter, for its response
//   +mode_test_tone  the logic's own test tone at the volume setting given as volume
// The clock runs at the period parameter, the one the switch and filter take.
// After record_start periods of the running switch, record_periods lines of
// out at the end of each period and its mean over the period go to +output,
// and with +bits the switch's bit of each of those periods goes there too.
module audiodac_model_tb;

    import audiodac_model_pkg::*;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    logic signed [15:0] sample = 16'sd0;
    logic sample_load, data, dac_clk, sw_en, bias_en, drive_en, clamp;
    // mute held off, volume and test tone set by the mode
    logic [6:0] volume;
    logic mute = 1'b0;
    logic test_tone;

    real switch_level, noise, filter_level, out, out_mean;
    real sine_level;

    typedef enum {TONE, STEP, SINE, TEST_TONE} mode_t;
    mode_t mode;
    string output_name, bits_name;
    int output_file;
    int bits_file = 0;
    longint record_start, record_periods, step_period;
    real tone_hz, tone_amplitude, sine_hz, sine_volts, period, clock_half_ns;
    real volume_setting;
    longint sample_index = 0;
    longint running_periods = 0;
    longint recorded = 0;

    audiodac_logic logic_core (.*);
    audiodac_switch_model switch_model (.dac_clk, .data, .sw_en, .level(switch_level));
    audiodac_noise_model noise_model (.clk(dac_clk), .noise);
    audiodac_filter_model filter_model (.clk(dac_clk), .level(filter_level), .noise, .out, .out_mean);

    always @* filter_level = (mode == SINE) ? sine_level : switch_level;

    initial begin
        if ($test$plusargs("mode_tone"))
            mode = TONE;
        else if ($test$plusargs("mode_step"))
            mode = STEP;
        else if ($test$plusargs("mode_sine"))
            mode = SINE;
        else if ($test$plusargs("mode_test_tone"))
            mode = TEST_TONE;
        else
            $fatal(1, "no mode given");
        if (!$value$plusargs("output=%s", output_name))
            $fatal(1, "output missing");
        period = parameter_value("period");
        clock_half_ns = period * 1.0e9 / 2.0;
        record_start = longint'(parameter_value("record_start"));
        record_periods = longint'(parameter_value("record_periods"));
        volume = 7'd0;
        test_tone = 1'b0;
        case (mode)
            TONE: begin
                tone_hz = parameter_value("tone_hz");
                tone_amplitude = FULL_SCALE * 10.0 ** (parameter_value("tone_dbfs") / 20.0);
            end
            STEP: step_period = longint'(parameter_value("step_period"));
            SINE: begin
                sine_hz = parameter_value("sine_hz");
                sine_volts = parameter_value("sine_volts");
            end
            TEST_TONE: begin
                volume_setting = parameter_value("volume");
                if (volume_setting < 0.0 || volume_setting > 127.0 || volume_setting != $floor(volume_setting))
                    $fatal(1, "volume %f is not a setting from 0 to 127", volume_setting);
                volume = 7'(int'(volume_setting));
                test_tone = 1'b1;
            end
        endcase
        sine_level = 0.0;
        output_file = $fopen(output_name, "w");
        if (output_file == 0)
            $fatal(1, "cannot write %s", output_name);
        if ($value$plusargs("bits=%s", bits_name)) begin
            bits_file = $fopen(bits_name, "w");
            if (bits_file == 0)
                $fatal(1, "cannot write %s", bits_name);
        end

        // clock, then reset and enable
        fork
            forever #(clock_half_ns) clk = ~clk;
        join_none
        #(10 * clock_half_ns) rst_n = 1'b1;
        #(4 * clock_half_ns) enable = 1'b1;
    end

    // next sample after each strobe
    always @(posedge clk)
        if (sample_load) begin
            sample_index <= sample_index + 1;
            case (mode)
                TONE: sample <= quantize(tone_amplitude
                    * $sin(2.0 * PI * tone_hz * (sample_index + 1) * 128.0 * period));
                STEP: begin
                    if (running_periods >= step_period && sample == 16'sd0)
                        $display("step_taken_period = %0d", running_periods);
                    sample <= (running_periods >= step_period) ? 16'sd16384 : 16'sd0;
                end
                default: sample <= 16'sd0;
            endcase
        end

    // the sine is taken at the middle of the period that it is held for
    always @(negedge dac_clk)
        if (sw_en) begin
            if (mode == SINE)
                sine_level <= sine_volts
                    * $sin(2.0 * PI * sine_hz * (running_periods + 0.5) * period);
            running_periods <= running_periods + 1;
        end

    // record after the filter has taken the period just ended
    always @(posedge dac_clk)
        if (sw_en && running_periods > record_start) begin
            $fwrite(output_file, "%.12e %.12e\n", out, out_mean);
            if (bits_file != 0)
                $fwrite(bits_file, "%0d\n", switch_model.previous_bit);
            recorded++;
            if (recorded == record_periods) begin
                $fclose(output_file);
                if (bits_file != 0)
                    $fclose(bits_file);
                $finish;
            end
        end

endmodule
