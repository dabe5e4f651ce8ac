`timescale 1ns / 1ps

module audiodac_reference (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] sample,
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

    typedef enum int {OFF, WAKE, RUN} sequence_t;

    sequence_t state;
    int wake_count;
    bit enable_first, enable_second;

    int strobe_count;
    int comb_delay [1:3];
    longint integrator [1:3];

    int v1, v2;
    bit gate_open;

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
        clear_datapath();
        clear_sequence();
    end

    // one clock of the whole datapath, every new value from the old ones
    task automatic clock_datapath();
        bit running = state != OFF;
        int sample_value = int'(signed'(sample));
        int u = force_input ? forced_input : cic_out();
        int feedback = v2 >= 0 ? FULL_SCALE : -FULL_SCALE;
        int comb [1:3];
        longint stuffed = 0;
        int next_v1, next_v2;

        data = running && v2 >= 0;

        if (!running) begin
            clear_datapath();
            return;
        end

        if (strobe_count == RATIO - 1) begin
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
        if (!rst_n)
            clear_datapath();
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
