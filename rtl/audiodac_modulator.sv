`timescale 1ns / 1ps

module audiodac_modulator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic signed [15:0] u,
    output logic               bit_out
);

    localparam logic signed [16:0] FULL_SCALE = 17'sd32768;
    localparam logic signed [16:0] LIMIT_HIGH = 17'sd65535;
    localparam logic signed [16:0] LIMIT_LOW = -17'sd65536;

    // idle state of the 1010 limit cycle at zero input. A modulator started from
    // zero falls into 1001 instead, whose ripple fails the wake-up window.
    localparam logic signed [16:0] IDLE_V1 = FULL_SCALE / 4;
    localparam logic signed [16:0] IDLE_V2 = 17'sd0;

    logic signed [16:0] v1;
    logic signed [16:0] v2;
    logic signed [16:0] feedback;
    logic signed [17:0] step1;
    logic signed [17:0] step2;
    logic signed [18:0] sum1;
    logic signed [18:0] sum2;

    function automatic logic signed [16:0] saturate(input logic signed [18:0] value);
        if (value > LIMIT_HIGH)
            return LIMIT_HIGH;
        else if (value < LIMIT_LOW)
            return LIMIT_LOW;
        else
            return value[16:0];
    endfunction

    assign bit_out = ~v2[16];
    assign feedback = bit_out ? FULL_SCALE : -FULL_SCALE;

    // halved integrator inputs
    // the halving is an arithmetic shift and rounds odd differences towards minus infinity
    assign step1 = (u - feedback) >>> 1;
    assign step2 = (v1 - feedback) >>> 1;
    assign sum1 = v1 + step1;
    assign sum2 = v2 + step2;

    // integrators saturate at twice full scale, -2^16 to 2^16 - 1 in 17 bits
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            v1 <= IDLE_V1;
            v2 <= IDLE_V2;
        end else if (!run) begin
            v1 <= IDLE_V1;
            v2 <= IDLE_V2;
        end else begin
            v1 <= saturate(sum1);
            v2 <= saturate(sum2);
        end

endmodule
