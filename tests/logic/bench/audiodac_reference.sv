`timescale 1ns / 1ps

module audiodac_reference (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] sample,
    input  logic [6:0]  volume,
    input  logic        mute,
    input  logic        test_tone,
    output logic        sample_load,
    output logic        data,
    output logic        dac_clk,
    output logic        sw_en,
    output logic        bias_en,
    output logic        drive_en,
    output logic        clamp,
    output int          interpolated,
    output int          saturated_clocks
);

    localparam int FULL_SCALE = 32768;
    localparam int INTEGRATOR_MAX = 2 * FULL_SCALE - 1;
    localparam int INTEGRATOR_MIN = -2 * FULL_SCALE;
    localparam int WAKE_CLOCKS = 72;
    localparam int DRIVE_CLOCKS = 40;
    localparam int RATIO = 128;
    localparam int UNITY = 1 << 18;
    localparam int ZERO_GAIN = 128;
    localparam int RAMP_SAMPLES = 4;
    localparam int TONE_SAMPLES = 44;
    localparam real TONE_AMPLITUDE = 16427.6;
    localparam real PI = 3.141592653589793;

    typedef enum int {OFF, WAKE, RUN} sequence_t;

    sequence_t state;
    int wake_count;
    bit enable_first, enable_second;

    int strobe_count;
    int comb_delay [1:3];
    longint integrator [1:3];

    int v1, v2;
    bit gate_open;

    // volume and test tone
    int gain;
    bit started;
    int ramp_count;
    int tone_phase;

    // the testbench may drive the modulator's input in place of the CIC. Icarus forces
    // the whole net, so the CIC output reads the forced value too.
    bit force_input = 0;
    int forced_input;

    // two's complement of a given width, as a signed value
    function automatic longint wrap(input longint value, input int bits);
        longint span = longint'(1) << bits;
        longint folded = value % span;
        if (folded < 0)
            folded += span;
        if (folded >= span / 2)
            folded -= span;
        return folded;
    endfunction

    // halving rounds towards minus infinity, as an arithmetic shift does
    function automatic int halve(input int value);
        return value >= 0 ? value / 2 : -((1 - value) / 2);
    endfunction

    function automatic int limit(input int value);
        if (value > INTEGRATOR_MAX)
            return INTEGRATOR_MAX;
        if (value < INTEGRATOR_MIN)
            return INTEGRATOR_MIN;
        return value;
    endfunction

    function automatic int cic_out();
        return int'(wrap(integrator[3], 30) >>> 14);
    endfunction

    // gain of a setting in 0.5 dB steps, unity at 2^18, and zero past the last
    longint coefficients [0:ZERO_GAIN];
    // the test tone at half-sample phase, rounded half away from zero
    int tone_table [0:TONE_SAMPLES - 1];

    initial begin
        real value;
        for (int setting = 0; setting < ZERO_GAIN; setting++)
            coefficients[setting] = longint'($floor(UNITY * 10.0 ** (-setting / 40.0) + 0.5));
        coefficients[ZERO_GAIN] = 0;
        for (int phase = 0; phase < TONE_SAMPLES; phase++) begin
            value = TONE_AMPLITUDE * $sin(2.0 * PI * (phase + 0.5) / TONE_SAMPLES);
            tone_table[phase] = value >= 0 ? int'($floor(value + 0.5)) : -int'($floor(-value + 0.5));
        end
    end

    function automatic longint coefficient(input int setting);
        return coefficients[setting];
    endfunction

    function automatic int tone_value(input int phase);
        return tone_table[phase];
    endfunction

    function automatic int gain_target();
        return mute ? ZERO_GAIN : int'(volume);
    endfunction

    // the sample at the comb input, rounded to nearest at bit 18 with ties upwards
    function automatic int product_now();
        longint source = test_tone ? tone_value(tone_phase) : int'(signed'(sample));
        longint product = source * coefficient(gain) + UNITY / 2;
        return int'(product >>> 18);
    endfunction

    // rst_n leaves the gain at 0 dB, a held channel at its target
    task automatic clear_volume(input int setting);
        gain = setting;
        started = 0;
        ramp_count = RAMP_SAMPLES - 1;
        tone_phase = 0;
    endtask

    task automatic clock_volume(input bit strobe);
        if (!started) begin
            gain = gain_target();
            started = strobe;
        end else if (strobe) begin
            // a resting gain steps at the next sample after its target moves
            int next_count = gain == gain_target() ? RAMP_SAMPLES - 1 : (ramp_count + 1) % RAMP_SAMPLES;
            if (ramp_count == RAMP_SAMPLES - 1) begin
                if (gain < gain_target())
                    gain++;
                else if (gain > gain_target())
                    gain--;
            end
            ramp_count = next_count;
        end
        if (!test_tone)
            tone_phase = 0;
        else if (strobe)
            tone_phase = (tone_phase + 1) % TONE_SAMPLES;
    endtask

    task automatic clear_datapath();
        strobe_count = 0;
        for (int stage = 1; stage <= 3; stage++) begin
            comb_delay[stage] = 0;
            integrator[stage] = 0;
        end
        v1 = FULL_SCALE / 4;
        v2 = 0;
    endtask

    task automatic clear_sequence();
        state = OFF;
        wake_count = 0;
        enable_first = 0;
        enable_second = 0;
        data = 0;
    endtask

    initial begin
        saturated_clocks = 0;
        gate_open = 0;
        clear_volume(0);
        clear_datapath();
        clear_sequence();
    end

    // one clock of the whole datapath, every new value from the old ones
    task automatic clock_datapath();
        bit running = state != OFF;
        bit strobe = strobe_count == RATIO - 1;
        int sample_value = product_now();
        int u = force_input ? forced_input : cic_out();
        int feedback = v2 >= 0 ? FULL_SCALE : -FULL_SCALE;
        int comb [1:3];
        longint stuffed = 0;
        int next_v1, next_v2;

        data = running && v2 >= 0;

        if (!running) begin
            clear_datapath();
            clear_volume(gain_target());
            return;
        end

        clock_volume(strobe);
        if (strobe) begin
            comb[1] = int'(wrap(sample_value - comb_delay[1], 17));
            comb[2] = int'(wrap(comb[1] - comb_delay[2], 18));
            comb[3] = int'(wrap(comb[2] - comb_delay[3], 19));
            comb_delay[1] = sample_value;
            comb_delay[2] = comb[1];
            comb_delay[3] = comb[2];
            stuffed = comb[3];
        end
        strobe_count = (strobe_count + 1) % RATIO;

        integrator[3] = wrap(integrator[3] + integrator[2], 30);
        integrator[2] = wrap(integrator[2] + integrator[1], 30);
        integrator[1] = wrap(integrator[1] + stuffed, 30);

        next_v1 = v1 + halve(u - feedback);
        next_v2 = v2 + halve(v1 - feedback);
        if (limit(next_v1) != next_v1 || limit(next_v2) != next_v2)
            saturated_clocks++;
        v1 = limit(next_v1);
        v2 = limit(next_v2);
    endtask

    // OFF, WAKE for 72 clocks, RUN, after two synchroniser stages
    task automatic clock_sequence();
        case (state)
            OFF:
                if (enable_second)
                    state = WAKE;
            WAKE: begin
                wake_count++;
                if (wake_count == WAKE_CLOCKS)
                    state = RUN;
            end
            default: ;
        endcase
        enable_second = enable_first;
        enable_first = 1;
    endtask

    always @(posedge clk) begin
        if (!rst_n) begin
            clear_datapath();
            clear_sequence();
            clear_volume(0);
        end else begin
            clock_datapath();
            if (enable)
                clock_sequence();
            else
                clear_sequence();
        end
        refresh();
    end

    // rst_n clears everything, enable only the sequence, both without a clock
    always @(negedge rst_n or negedge enable) begin
        if (!rst_n) begin
            clear_datapath();
            clear_volume(0);
        end
        clear_sequence();
        refresh();
    end

    // gate for dac_clk, open while clk is low
    always @(clk or rst_n or enable) begin
        if (!rst_n || !enable)
            gate_open = 0;
        else if (!clk)
            gate_open = sw_en;
        refresh();
    end

    task automatic refresh();
        sw_en = state != OFF;
        bias_en = state != OFF;
        drive_en = state == RUN || (state == WAKE && wake_count >= DRIVE_CLOCKS);
        clamp = state != RUN;
        sample_load = strobe_count == RATIO - 1;
        interpolated = force_input ? forced_input : cic_out();
        dac_clk = clk && gate_open;
    endtask

endmodule
