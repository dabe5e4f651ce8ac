`timescale 1ns / 1ps

// The switch as the filter sees it: each clock period delivers the charge that
// the drawn switch delivered into R1 for the same pair of successive bits, so
// edge skew, the break-before-make gap and the on-resistance act as they do in
// the transistors. level is the voltage about vcm that gives that charge
// through R1 in one period.
module audiodac_switch_model (
    input  logic dac_clk,
    input  logic data,
    input  logic sw_en,
    output real  level
);

    import audiodac_model_pkg::*;

    real period;
    real r1;
    real charge [0:3];
    logic previous_bit;

    initial begin
        period = parameter_value("period");
        r1 = parameter_value("r1");
        charge[0] = parameter_value("charge_00");
        charge[1] = parameter_value("charge_01");
        charge[2] = parameter_value("charge_10");
        charge[3] = parameter_value("charge_11");
        previous_bit = 1'b0;
        level = 0.0;
    end

    // the switch retimes data on the falling edge of dac_clk
    always @(negedge dac_clk)
        if (sw_en) begin
            level <= charge[{previous_bit, data}] * r1 / period;
            previous_bit <= data;
        end else begin
            level <= 0.0;
        end

endmodule
