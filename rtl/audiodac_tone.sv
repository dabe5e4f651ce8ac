`timescale 1ns / 1ps

module audiodac_tone (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               strobe,
    output logic signed [15:0] tone
);

    // one period in 44 samples
    localparam logic [5:0] LAST = 6'd43;
    localparam logic [5:0] HALF = 6'd22;

    logic [5:0] phase;
    logic [4:0] half_phase;
    logic [3:0] quarter_phase;
    logic [14:0] magnitude;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            phase <= '0;
        else if (!run)
            phase <= '0;
        else if (strobe)
            phase <= (phase == LAST) ? '0 : phase + 1'b1;

    assign half_phase = (phase >= HALF) ? 5'(phase - HALF) : phase[4:0];
    assign quarter_phase = (half_phase > 5'd10) ? 4'(5'd21 - half_phase) : half_phase[3:0];

    // quarter period at half-sample phase, round(A sin(2 pi (n + 1/2) / 44))
    // A is 16427.6, not 16384, which puts the worst harmonic at -104 dBc and not -97.6.
    always_comb
        case (quarter_phase)
            4'd0:    magnitude = 15'd1172;
            4'd1:    magnitude = 15'd3492;
            4'd2:    magnitude = 15'd5741;
            4'd3:    magnitude = 15'd7873;
            4'd4:    magnitude = 15'd9845;
            4'd5:    magnitude = 15'd11616;
            4'd6:    magnitude = 15'd13151;
            4'd7:    magnitude = 15'd14418;
            4'd8:    magnitude = 15'd15392;
            4'd9:    magnitude = 15'd16052;
            4'd10:   magnitude = 15'd16386;
            default: magnitude = '0;
        endcase

    assign tone = (phase >= HALF) ? -$signed({1'b0, magnitude}) : $signed({1'b0, magnitude});

endmodule
