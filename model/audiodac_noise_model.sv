`timescale 1ns / 1ps

// Channel noise referred to the switch node, S(f) = white + flicker / f in
// V^2/Hz, drawn once a clock period. The flicker part is a sum of one-pole
// sections at half-decade spacing, each with variance flicker * ln(ratio),
// which approximates 1/f within about 0.1 dB between the outer poles.
module audiodac_noise_model #(
    parameter int  SECTIONS = 11,
    parameter real LOWEST_POLE_HZ = 2.0,
    parameter real POLE_RATIO = 3.1622776601683795
) (
    input  logic clk,
    output real  noise
);

    import audiodac_model_pkg::*;

    real period;
    real white;
    real flicker;
    real decay [0:SECTIONS-1];
    real section_sigma [0:SECTIONS-1];
    real section [0:SECTIONS-1];
    real white_sigma;
    real sum;
    real pole;
    logic [63:0] state;

    // xorshift64 and Box-Muller
    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return (real'(state[63:11]) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    initial begin
        period = parameter_value("period");
        white = parameter_value("noise_white");
        flicker = parameter_value("noise_flicker");
        state = 64'(longint'(parameter_value("noise_seed")));
        if (state == 64'd0)
            $fatal(1, "noise seed must not be zero");

        // held for one period, so the variance is the one-sided density over 2T
        white_sigma = $sqrt(white / (2.0 * period));

        // sections start from their stationary spread, since the slowest outlasts a record
        pole = LOWEST_POLE_HZ;
        for (int k = 0; k < SECTIONS; k++) begin
            decay[k] = $exp(-2.0 * PI * pole * period);
            section_sigma[k] = $sqrt(flicker * $ln(POLE_RATIO));
            section[k] = section_sigma[k] * gaussian();
            pole = pole * POLE_RATIO;
        end
        noise = 0.0;
    end

    always @(negedge clk) begin
        sum = white_sigma * gaussian();
        for (int k = 0; k < SECTIONS; k++) begin
            section[k] = decay[k] * section[k]
                + section_sigma[k] * $sqrt(1.0 - decay[k] * decay[k]) * gaussian();
            sum += section[k];
        end
        noise <= sum;
    end

endmodule
