`timescale 1ns / 1ps

module reset_bench;

    localparam realtime CLOCK_PERIOD = 177.154ns;
    localparam int SHOWN_PER_PHASE = 5;
    localparam int WATCHDOG_CLOCKS = 20000;

    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic [15:0] sample = 16'sd16384;
    logic [6:0] volume = 7'd40;
    logic mute = 1'b0;
    logic test_tone = 1'b1;
    logic sample_load, data, dac_clk, sw_en, bias_en, drive_en, clamp;

    audiodac_logic dut (.*);

    bit clock_running = 1'b0;

    always begin
        #(CLOCK_PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    logic [6:0] outputs;
    assign outputs = {sample_load, data, dac_clk, sw_en, bias_en, drive_en, clamp};

    // volume and test tone registers, and the product they make
    logic [32:0] registers;
    assign registers = {dut.volume_control.gain, dut.volume_control.started, dut.volume_control.samples,
                        dut.test_tone_table.phase, dut.scaled};

    string phase_name;
    int phase_looks;
    int phase_unknown;
    int unknown_outputs = 0;

    task automatic begin_phase(input string name);
        phase_name = name;
        phase_looks = 0;
        phase_unknown = 0;
    endtask

    task automatic end_phase();
        $display("%s %s: %0d of %0d looks unknown", phase_unknown == 0 ? "pass" : "FAIL",
                 phase_name, phase_unknown, phase_looks);
        unknown_outputs += phase_unknown;
    endtask

    task automatic look();
        phase_looks++;
        // Icarus 13 calls any concatenation wider than 32 bits unknown here, so each part is tested alone.
        if ($isunknown(outputs) || $isunknown(registers)) begin
            if (phase_unknown < SHOWN_PER_PHASE)
                $display("unknown %s at %0.3f ns: sample_load data dac_clk sw_en bias_en drive_en clamp = %b %s = %b",
                         phase_name, $realtime, outputs, "gain started samples phase scaled", registers);
            phase_unknown++;
        end
    endtask

    // both clock phases, 1 ns after each edge
    always @(posedge clk) #1 look();
    always @(negedge clk) #1 look();

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        #(WATCHDOG_CLOCKS * CLOCK_PERIOD);
        $display("watchdog: the phases did not end within %0d clocks", WATCHDOG_CLOCKS);
        $finish(0);
    end

    initial begin
        // inputs leave x at 2 ns, so the reset is an edge in simulation
        #2;
        rst_n = 1'b0;
        enable = 1'b1;

        // asynchronous reset alone, before the first clock edge
        begin_phase("reset_without_clock");
        #1 look();
        #100 enable = 1'b0;
        #1 look();
        #100 look();
        end_phase();

        begin_phase("reset_with_clock");
        clock_running = 1'b1;
        clocks(3);
        #30 enable = 1'b1;
        clocks(3);
        #30 enable = 1'b0;
        clocks(3);
        end_phase();

        begin_phase("off");
        #20 rst_n = 1'b1;
        clocks(20);
        end_phase();

        begin_phase("wake");
        #30 enable = 1'b1;
        clocks(84);
        end_phase();

        begin_phase("run");
        clocks(600);
        end_phase();

        begin_phase("off_again");
        #40 enable = 1'b0;
        #1 look();
        clocks(20);
        end_phase();

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
