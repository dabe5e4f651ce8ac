`timescale 1ns / 1ps

module audiodac_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic clear_n,
    output logic active,
    output logic sw_en,
    output logic bias_en,
    output logic drive_en,
    output logic clamp
);

    // OA2's output stage waits 40 clocks (7.1 us) for the bias, which starts in 2.0
    // to 3.5 us as drawn, and for its first stage to settle. The clamp releases at
    // 72 clocks (12.8 us), early, to leave the filter time to settle from the pop.
    localparam int DRIVE_DELAY = 40;
    localparam int RELEASE_DELAY = 72;

    // each output is a state bit of its own to keep decode glitches away from the shifters
    typedef enum logic [1:0] {
        OFF  = 2'b00,
        WAKE = 2'b01,
        RUN  = 2'b11
    } state_t;

    (* fsm_encoding = "none" *) state_t state;
    logic enable_meta;
    logic enable_sync;
    logic [6:0] count;

    // enable low clears the sequencer without a clock. A host may stop clk before
    // it drops enable, and the channel must still reach OFF.
    assign clear_n = rst_n & enable;

    // rising edge synchroniser
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end

    // wake-up sequence
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            state <= OFF;
            count <= '0;
            drive_en <= 1'b0;
        end else begin
            case (state)
                OFF:
                    if (enable_sync)
                        state <= WAKE;
                WAKE: begin
                    count <= count + 1'b1;
                    if (count == DRIVE_DELAY - 1)
                        drive_en <= 1'b1;
                    if (count == RELEASE_DELAY - 1)
                        state <= RUN;
                end
                default: ;
            endcase
        end

    assign active = state[0];
    assign sw_en = state[0];
    assign bias_en = state[0];
    assign clamp = ~state[1];

endmodule
