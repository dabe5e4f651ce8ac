`timescale 1ns / 1ps

module logic_bench;

    localparam realtime CLOCK_PERIOD = 177.154ns;
    localparam int SAMPLE_CLOCKS = 128;
    localparam int SHOWN_PER_CASE = 5;
    localparam int WATCHDOG_CLOCKS = 1500000;

    // fixed seeds
    localparam int SEED_RANDOM_CODES = 1;
    localparam int SEED_RANDOM_HALF_SCALE = 2;
    localparam int SEED_ENABLE_TOGGLING = 3;
    localparam int SEED_RAMP_CODES = 4;
    localparam int SEED_TRANSPARENT_CODES = 5;

    // volume
    localparam int ZERO_GAIN = 128;
    localparam int RAMP_SAMPLES = 4;
    localparam int MUTE_CODE = 16384;
    localparam real MUTE_STEP = 0.056;
    localparam int MUTE_LAST_STEP = 22;
    localparam int MUTE_SAMPLES = 512;
    localparam int TONE_SAMPLES = 44;

    logic clk;
    logic rst_n;
    logic enable;
    logic [15:0] sample;
    logic [6:0] volume = 7'd0;
    logic mute = 1'b0;
    logic test_tone = 1'b0;
    logic sample_load, data, dac_clk, sw_en, bias_en, drive_en, clamp;

    audiodac_logic dut (.*);

    logic expected_sample_load, expected_data, expected_dac_clk;
    logic expected_sw_en, expected_bias_en, expected_drive_en, expected_clamp;
    int expected_interpolated;
    int saturated_clocks;

    audiodac_reference reference (
        .clk              (clk),
        .rst_n            (rst_n),
        .enable           (enable),
        .sample           (sample),
        .volume           (volume),
        .mute             (mute),
        .test_tone        (test_tone),
        .sample_load      (expected_sample_load),
        .data             (expected_data),
        .dac_clk          (expected_dac_clk),
        .sw_en            (expected_sw_en),
        .bias_en          (expected_bias_en),
        .drive_en         (expected_drive_en),
        .clamp            (expected_clamp),
        .interpolated     (expected_interpolated),
        .saturated_clocks (saturated_clocks)
    );

    // clock generator
    // a stop takes effect at once, so the clock stays at the level it has when stopped
    bit clock_running = 1'b0;

    always begin
        #(CLOCK_PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    // case bookkeeping
    string case_name = "start";
    int case_looks;
    int case_mismatches;
    int case_saturated;
    int failures = 0;

    task automatic begin_case(input string name);
        case_name = name;
        case_looks = 0;
        case_mismatches = 0;
        case_saturated = saturated_clocks;
    endtask

    task automatic end_case();
        $display("%s %s: %0d mismatches in %0d looks, %0d clocks saturated",
                 case_mismatches == 0 ? "pass" : "FAIL", case_name, case_mismatches, case_looks,
                 saturated_clocks - case_saturated);
    endtask

    task automatic mismatch(input string what, input string got, input string expected);
        if (case_mismatches < SHOWN_PER_CASE)
            $display("mismatch %s at %0.3f ns: %s got %s expected %s", case_name, $realtime, what, got, expected);
        case_mismatches++;
        failures++;
    endtask

    task automatic compare_bit(input string what, input logic got, input logic expected);
        if (got !== expected)
            mismatch(what, $sformatf("%b", got), $sformatf("%b", expected));
    endtask

    // every output and the CIC output against the reference
    task automatic look();
        logic [15:0] expected_cic = expected_interpolated[15:0];
        case_looks++;
        compare_bit("sample_load", sample_load, expected_sample_load);
        compare_bit("data", data, expected_data);
        compare_bit("dac_clk", dac_clk, expected_dac_clk);
        compare_bit("sw_en", sw_en, expected_sw_en);
        compare_bit("bias_en", bias_en, expected_bias_en);
        compare_bit("drive_en", drive_en, expected_drive_en);
        compare_bit("clamp", clamp, expected_clamp);
        if (dut.interpolated !== expected_cic)
            mismatch("interpolated", $sformatf("%0d", dut.interpolated), $sformatf("%0d", expected_interpolated));
        compare_volume();
    endtask

    // gain register and the product at the comb input
    task automatic compare_volume();
        logic signed [15:0] expected_scaled = 16'(reference.product_now());
        if (dut.volume_control.gain !== 8'(reference.gain))
            mismatch("gain", $sformatf("%0d", dut.volume_control.gain), $sformatf("%0d", reference.gain));
        if (dut.scaled !== expected_scaled)
            mismatch("scaled", $sformatf("%0d", dut.scaled), $sformatf("%0d", expected_scaled));
    endtask

    always @(posedge clk) #1 look();
    always @(negedge clk) #1 look();

    // stimulus helpers
    // waits follow the reference, so that a broken design cannot stall the cases
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic after_strobe();
        do @(posedge clk); while (expected_sample_load !== 1'b1);
        @(negedge clk);
    endtask

    task automatic wake_to_run();
        @(negedge clk) enable = 1'b1;
        clocks(84);
    endtask

    task automatic drop_enable();
        @(negedge clk) enable = 1'b0;
        clocks(4);
    endtask

    task automatic hold_code(input logic signed [15:0] code, input int sample_periods);
        after_strobe();
        sample = code;
        repeat (sample_periods) after_strobe();
    endtask

    // 1010 as the analog side retimes it, on the falling edge of dac_clk, from enable
    task automatic expect_idle(input int pulses);
        logic expected = 1'b1;
        @(negedge clk) enable = 1'b1;
        for (int pulse = 0; pulse < pulses; pulse++) begin
            @(negedge expected_dac_clk);
            if (data !== expected)
                mismatch($sformatf("idle bit %0d", pulse), $sformatf("%b", data), $sformatf("%b", expected));
            expected = ~expected;
        end
    endtask

    // the code changes right after one strobe and is taken at the next
    task automatic step_latency(input logic signed [15:0] code);
        int settle = -1;
        int wrong = 0;
        after_strobe();
        sample = code;
        do @(posedge clk); while (expected_sample_load !== 1'b1);
        for (int clock = 1; clock <= 3 * SAMPLE_CLOCKS + 256; clock++) begin
            @(posedge clk) #1;
            if (dut.interpolated === code && settle < 0)
                settle = clock;
            if (settle >= 0 && dut.interpolated !== code)
                wrong++;
        end
        if (settle != 256)
            mismatch($sformatf("clocks to reach %0d", code), $sformatf("%0d", settle), "256");
        if (wrong != 0)
            mismatch($sformatf("clocks off %0d after it", code), $sformatf("%0d", wrong), "0");
    endtask

    // stop clk at a level while data is high, then drop enable with no clock
    task automatic stop_and_drop(input logic level);
        if (level)
            do @(posedge clk) #1; while (expected_data !== 1'b1);
        else
            do @(negedge clk) #1; while (expected_data !== 1'b1);
        clock_running = 1'b0;
        #300;
        look();
        if (clk !== level || expected_clamp !== 1'b0)
            mismatch("clock stop", $sformatf("clk %b clamp %b", clk, expected_clamp), $sformatf("clk %b clamp 0", level));
        #200 enable = 1'b0;
        #1 look();
        #100 look();
        #1000 look();
        clock_running = 1'b1;
        clocks(20);
    endtask

    // full-scale steps straight into the modulator, past the CIC, to reach the first
    // integrator's limits, which the CIC's slow edges never do
    logic signed [15:0] forced_code;

    task automatic force_modulator(input logic signed [15:0] code, input int clock_count);
        @(negedge clk);
        forced_code = code;
        force dut.modulator.u = forced_code;
        reference.forced_input = code;
        reference.force_input = 1'b1;
        reference.refresh();
        clocks(clock_count);
    endtask

    task automatic release_modulator();
        @(negedge clk);
        release dut.modulator.u;
        reference.force_input = 1'b0;
        reference.refresh();
    endtask

    int seed;

    // clocks after bias_en, on both sides of drive_en and of the release
    int wake_drops [5] = '{20, 39, 40, 41, 71};

    task automatic random_codes(input int sample_periods);
        repeat (sample_periods * SAMPLE_CLOCKS) begin
            @(negedge clk);
            sample = $random(seed);
        end
    endtask

    task automatic random_half_scale(input int sample_periods);
        repeat (sample_periods) begin
            after_strobe();
            sample = $random(seed) % 16384;
        end
    endtask

    // a random point of the clock period, kept 5 ns from either clock edge
    task automatic random_moment();
        @(posedge clk);
        #(($unsigned($random(seed)) % 2) * CLOCK_PERIOD / 2 + 5 + $unsigned($random(seed)) % 78);
    endtask

    task automatic random_enable(input int toggles);
        repeat (toggles) begin
            random_moment();
            enable = 1'b1;
            clocks($unsigned($random(seed)) % 300);
            random_moment();
            enable = 1'b0;
            clocks($unsigned($random(seed)) % 6);
        end
    endtask

    // volume, mute and test tone
    // each sample that the combs take, with the gain it was taken at
    task automatic next_taken(output int taken, output int taken_gain);
        do @(posedge clk); while (expected_sample_load !== 1'b1);
        taken = int'(dut.scaled);
        taken_gain = int'(dut.volume_control.gain);
        @(negedge clk);
    endtask

    task automatic samples(input int count);
        int taken, taken_gain;
        repeat (count) next_taken(taken, taken_gain);
    endtask

    task automatic random_samples(input int count);
        int taken, taken_gain;
        repeat (count) begin
            next_taken(taken, taken_gain);
            sample = $random(seed);
        end
    endtask

    // every setting against the table, with the channel off so that the gain loads at once
    task automatic volume_table(input logic signed [15:0] code);
        for (int setting = 0; setting < 128; setting++) begin
            @(negedge clk);
            volume = 7'(setting);
            sample = code;
            clocks(2);
            if (dut.volume_control.coefficient !== 19'(reference.coefficient(setting)))
                mismatch($sformatf("coefficient_%0d", setting), $sformatf("%0d", dut.volume_control.coefficient),
                         $sformatf("%0d", reference.coefficient(setting)));
        end
    endtask

    // inputs change between clock edges
    task automatic set_volume(input int setting, input logic muted);
        @(negedge clk);
        volume = 7'(setting);
        mute = muted;
    endtask

    // a ramp moves one step at a time and takes four samples a step
    // The gain of a sample shows a step taken at the strobe before it, and the
    // first step comes one to four samples after the change.
    task automatic ramp_to(input int setting, input int sample_periods, input bit reaches);
        int taken, taken_gain, previous_gain;
        int reached = -1;
        int start = int'(dut.volume_control.gain);
        int steps = setting > start ? setting - start : start - setting;
        next_taken(taken, previous_gain);
        volume = 7'(setting);
        for (int period = 1; period <= sample_periods; period++) begin
            next_taken(taken, taken_gain);
            if (taken_gain - previous_gain > 1 || previous_gain - taken_gain > 1)
                mismatch("ramp_step", $sformatf("%0d_to_%0d", previous_gain, taken_gain), "one_step");
            if (taken_gain == setting && reached < 0)
                reached = period;
            previous_gain = taken_gain;
        end
        if (reaches && (reached < RAMP_SAMPLES * (steps - 1) + 2 || reached > RAMP_SAMPLES * steps + 1))
            mismatch($sformatf("samples_to_%0d", setting), $sformatf("%0d", reached),
                     $sformatf("%0d_to_%0d", RAMP_SAMPLES * (steps - 1) + 2, RAMP_SAMPLES * steps + 1));
        if (!reaches && reached >= 0)
            mismatch($sformatf("interrupted_ramp_to_%0d", setting), $sformatf("%0d", reached), "not_reached");
    endtask

    // the gain of the first sample that a channel takes after enable
    task automatic expect_first_gain(input int expected);
        int taken, taken_gain;
        next_taken(taken, taken_gain);
        if (taken_gain != expected)
            mismatch("first_gain", $sformatf("%0d", taken_gain), $sformatf("%0d", expected));
        samples(16);
    endtask

    task automatic first_gain(input int expected);
        drop_enable();
        @(negedge clk) enable = 1'b1;
        expect_first_gain(expected);
    endtask

    // a volume set after enable and before the first sample still loads at once
    task automatic gain_set_in_wake(input int setting);
        drop_enable();
        set_volume(0, 1'b0);
        @(negedge clk) enable = 1'b1;
        wait (expected_bias_en === 1'b1);
        clocks(50);
        set_volume(setting, 1'b0);
        expect_first_gain(setting);
    endtask

    // a DC input muted from 0 dB, never growing, in steps of at most 0.5 dB, to zero
    task automatic mute_product();
        int taken, taken_gain, previous;
        int last_nonzero = 0;
        int zero_at = -1;
        sample = 16'(MUTE_CODE);
        next_taken(previous, taken_gain);
        mute = 1'b1;
        for (int period = 1; period <= MUTE_SAMPLES + 16; period++) begin
            next_taken(taken, taken_gain);
            if (taken > previous)
                mismatch("mute_grew", $sformatf("%0d", taken), $sformatf("at_most_%0d", previous));
            if (taken != 0 && previous - taken > int'($floor(MUTE_STEP * previous)) + 1)
                mismatch("mute_step", $sformatf("%0d_to_%0d", previous, taken), "at_most_5.6%_plus_1");
            if (taken != 0)
                last_nonzero = taken;
            if (taken == 0 && zero_at < 0)
                zero_at = period;
            if (zero_at >= 0 && taken != 0)
                mismatch("mute_zero_held", $sformatf("%0d", taken), "0");
            previous = taken;
        end
        if (zero_at < 0 || zero_at > MUTE_SAMPLES)
            mismatch("mute_samples_to_zero", $sformatf("%0d", zero_at), $sformatf("at_most_%0d", MUTE_SAMPLES));
        if (last_nonzero > MUTE_LAST_STEP)
            mismatch("mute_last_step", $sformatf("%0d", last_nonzero), $sformatf("at_most_%0d", MUTE_LAST_STEP));
    endtask

    // the test tone from its first sample, bit for bit against the formula
    task automatic tone_periods(input int periods);
        int taken, taken_gain;
        @(negedge clk) test_tone = 1'b1;
        for (int index = 0; index < periods * TONE_SAMPLES; index++) begin
            next_taken(taken, taken_gain);
            if (taken != reference.tone_value(index % TONE_SAMPLES))
                mismatch($sformatf("tone_sample_%0d", index), $sformatf("%0d", taken),
                         $sformatf("%0d", reference.tone_value(index % TONE_SAMPLES)));
        end
    endtask

    // 0 dB returns every sample unchanged
    bit check_transparent = 1'b0;

    always @(posedge clk)
        if (check_transparent) begin
            #1;
            if (dut.scaled !== sample)
                mismatch("transparent", $sformatf("%0d", dut.scaled), $sformatf("%0d", $signed(sample)));
        end

    initial begin
        #(WATCHDOG_CLOCKS * CLOCK_PERIOD);
        $display("watchdog: the cases did not end within %0d clocks", WATCHDOG_CLOCKS);
        $finish(0);
    end

    initial begin
        #2;
        clk = 1'b0;
        rst_n = 1'b0;
        enable = 1'b0;
        sample = 16'sd0;
        clock_running = 1'b1;

        begin_case("reset_and_off");
        clocks(5);
        @(negedge clk) rst_n = 1'b1;
        sample = 16'sd12345;
        clocks(40);
        sample = 16'sd0;
        end_case();

        begin_case("idle_after_reset");
        expect_idle(1024);
        end_case();

        begin_case("step_latency");
        step_latency(16'sd16384);
        step_latency(-16'sd10923);
        step_latency(16'sd32767);
        step_latency(-16'sd32768);
        step_latency(16'sd0);
        end_case();

        begin_case("random_codes");
        seed = SEED_RANDOM_CODES;
        random_codes(64);
        end_case();

        begin_case("random_half_scale");
        seed = SEED_RANDOM_HALF_SCALE;
        random_half_scale(64);
        end_case();

        begin_case("full_scale_steps");
        repeat (2) begin
            hold_code(-16'sd32768, 6);
            hold_code(16'sd32767, 6);
        end
        hold_code(16'sd0, 4);
        end_case();

        begin_case("overload_sustained");
        hold_code(16'sd32767, 24);
        hold_code(-16'sd32768, 24);
        hold_code(16'sd0, 8);
        end_case();

        begin_case("overload_square");
        repeat (8) begin
            hold_code(16'sd32767, 8);
            hold_code(-16'sd32768, 8);
        end
        hold_code(16'sd0, 8);
        end_case();

        begin_case("overload_forced_input");
        repeat (4) begin
            force_modulator(16'sd32767, 64);
            force_modulator(-16'sd32768, 64);
        end
        force_modulator(16'sd0, 64);
        release_modulator();
        clocks(8);
        end_case();

        begin_case("enable_short");
        drop_enable();
        for (int width = 1; width <= 6; width++) begin
            @(negedge clk) enable = 1'b1;
            clocks(width);
            @(negedge clk) enable = 1'b0;
            clocks(3);
        end
        end_case();

        begin_case("enable_dropped_in_wake");
        sample = 16'sd8000;
        foreach (wake_drops[index]) begin
            @(negedge clk) enable = 1'b1;
            wait (expected_bias_en === 1'b1);
            clocks(wake_drops[index]);
            #40 enable = 1'b0;
            clocks(3);
        end
        end_case();

        begin_case("enable_dropped_in_run");
        sample = -16'sd8000;
        wake_to_run();
        clocks(500);
        #60 enable = 1'b0;
        clocks(3);
        wake_to_run();
        clocks(300);
        // a 20 ns low pulse inside one clock period
        @(posedge clk) #30 enable = 1'b0;
        #20 enable = 1'b1;
        clocks(400);
        end_case();

        begin_case("enable_long");
        sample = 16'sd20000;
        drop_enable();
        wake_to_run();
        clocks(4000);
        end_case();

        begin_case("enable_random");
        seed = SEED_ENABLE_TOGGLING;
        sample = 16'sd4000;
        random_enable(40);
        end_case();

        begin_case("clock_stopped_high");
        sample = 16'sd16384;
        enable = 1'b0;
        clocks(3);
        wake_to_run();
        clocks(600);
        stop_and_drop(1'b1);
        end_case();

        begin_case("clock_stopped_low");
        sample = -16'sd12000;
        wake_to_run();
        clocks(600);
        stop_and_drop(1'b0);
        sample = 16'sd0;
        expect_idle(256);
        drop_enable();
        end_case();

        begin_case("idle_after_enable");
        sample = 16'sd16384;
        wake_to_run();
        clocks(2000);
        drop_enable();
        sample = 16'sd0;
        expect_idle(1024);
        drop_enable();
        end_case();

        begin_case("reset_in_run");
        sample = 16'sd16384;
        wake_to_run();
        clocks(300);
        #50 rst_n = 1'b0;
        clocks(3);
        @(negedge clk) rst_n = 1'b1;
        clocks(300);
        end_case();

        begin_case("volume_table");
        drop_enable();
        volume_table(16'sd32767);
        volume_table(-16'sd32768);
        volume_table(16'sd16384);
        volume_table(-16'sd12345);
        volume_table(16'sd1);
        volume_table(-16'sd1);
        set_volume(0, 1'b0);
        end_case();

        begin_case("enable_at_volume_127");
        set_volume(127, 1'b0);
        sample = 16'sd30000;
        first_gain(127);
        end_case();

        begin_case("enable_with_mute");
        set_volume(0, 1'b1);
        first_gain(ZERO_GAIN);
        end_case();

        begin_case("volume_set_in_wake");
        gain_set_in_wake(60);
        end_case();

        begin_case("zero_db_transparent");
        drop_enable();
        set_volume(0, 1'b0);
        wake_to_run();
        seed = SEED_TRANSPARENT_CODES;
        check_transparent = 1'b1;
        random_codes(64);
        check_transparent = 1'b0;
        end_case();

        begin_case("ramp_down");
        seed = SEED_RAMP_CODES;
        drop_enable();
        set_volume(0, 1'b0);
        wake_to_run();
        samples(4);
        fork
            ramp_to(127, 520, 1'b1);
            random_samples(520);
        join
        end_case();

        begin_case("ramp_up");
        fork
            ramp_to(0, 520, 1'b1);
            random_samples(520);
        join
        end_case();

        begin_case("volume_changed_while_ramping");
        fork
            begin
                ramp_to(80, 100, 1'b0);
                ramp_to(5, 40, 1'b0);
                ramp_to(60, 200, 1'b1);
            end
            random_samples(340);
        join
        end_case();

        begin_case("mute_toggled_while_ramping");
        set_volume(30, 1'b0);
        samples(200);
        fork
            begin
                @(negedge clk) mute = 1'b1;
                samples(60);
                @(negedge clk) mute = 1'b0;
                samples(30);
                @(negedge clk) mute = 1'b1;
                samples(600);
                @(negedge clk) mute = 1'b0;
                samples(200);
            end
            random_samples(890);
        join
        end_case();

        begin_case("enable_dropped_while_ramping");
        set_volume(100, 1'b0);
        samples(40);
        drop_enable();
        set_volume(10, 1'b0);
        first_gain(10);
        samples(40);
        end_case();

        begin_case("mute_dc_product");
        drop_enable();
        set_volume(0, 1'b0);
        wake_to_run();
        mute_product();
        set_volume(0, 1'b0);
        samples(600);
        end_case();

        begin_case("test_tone");
        tone_periods(3);
        set_volume(40, 1'b0);
        samples(400);
        drop_enable();
        wake_to_run();
        samples(100);
        @(negedge clk) test_tone = 1'b0;
        set_volume(0, 1'b0);
        samples(8);
        end_case();

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
