`timescale 1ns / 1ps

// Tow-Thomas biquad with its inverter, voltages about vcm. Each op-amp is
// A0 / ((1 + s/p1) (1 + s/p2)) from its inverting input to its output; the
// node equations are stepped SUBSTEPS times a clock period with the input held.
//
//   x1 = v1 - q1,  c1 dq1/dt = -((level - x1)/r1 + (v3 - x1)/r3 + (v1 - x1)/r4)
//   x2 = out - q2, c2 dq2/dt = -(v1 - x2)/r2
//   x3 = v3 - q3,  c3 dq3/dt = -((out - x3)/r5 + (v3 - x3)/r6)
//
// q1, q2 and q3 are the voltages across C1, C2 and the lead capacitor.
module audiodac_filter_model #(
    parameter int SUBSTEPS = 32
) (
    input  logic clk,
    input  real  level,
    input  real  noise,
    output real  out,
    output real  out_mean
);

    import audiodac_model_pkg::*;

    real period, step;
    real r1, r2, r3, r4, r5, r6;
    real c1, c2, c3;
    real gain [1:3];
    real first_pole_step [1:3];
    real second_pole_step [1:3];

    real q1, q2, q3;
    real a1, a2, a3;
    real v1, v3;
    real x1, x2, x3;
    real drive;
    real sum;

    // exact response of one real pole over a step with its input held
    function automatic real pole_step(input real pole_hz);
        return 1.0 - $exp(-2.0 * PI * pole_hz * step);
    endfunction

    initial begin
        period = parameter_value("period");
        step = period / SUBSTEPS;
        r1 = parameter_value("r1");
        r2 = parameter_value("r2");
        r3 = parameter_value("r3");
        r4 = parameter_value("r4");
        r5 = parameter_value("r5");
        r6 = parameter_value("r6");
        c1 = parameter_value("c1");
        c2 = parameter_value("c2");
        c3 = parameter_value("c3");

        // OA1 and OA3 drive like loads, OA2 drives the pin
        gain[1] = parameter_value("oa1_gain");
        gain[2] = parameter_value("oa2_gain");
        gain[3] = gain[1];
        first_pole_step[1] = pole_step(parameter_value("oa1_pole1_hz"));
        first_pole_step[2] = pole_step(parameter_value("oa2_pole1_hz"));
        first_pole_step[3] = first_pole_step[1];
        second_pole_step[1] = pole_step(parameter_value("oa1_pole2_hz"));
        second_pole_step[2] = pole_step(parameter_value("oa2_pole2_hz"));
        second_pole_step[3] = second_pole_step[1];

        q1 = 0.0;
        q2 = 0.0;
        q3 = 0.0;
        a1 = 0.0;
        a2 = 0.0;
        a3 = 0.0;
        v1 = 0.0;
        v3 = 0.0;
        out = 0.0;
        out_mean = 0.0;
    end

    always @(negedge clk) begin
        drive = level + noise;
        sum = 0.0;
        for (int n = 0; n < SUBSTEPS; n++) begin
            x1 = v1 - q1;
            x2 = out - q2;
            x3 = v3 - q3;

            // capacitor charge from the resistor currents into each virtual ground
            q1 -= step / c1 * ((drive - x1) / r1 + (v3 - x1) / r3 + (v1 - x1) / r4);
            q2 -= step / c2 * ((v1 - x2) / r2);
            q3 -= step / c3 * ((out - x3) / r5 + (v3 - x3) / r6);

            // op-amps, inverting
            a1 += (-gain[1] * x1 - a1) * first_pole_step[1];
            a2 += (-gain[2] * x2 - a2) * first_pole_step[2];
            a3 += (-gain[3] * x3 - a3) * first_pole_step[3];
            v1 += (a1 - v1) * second_pole_step[1];
            out += (a2 - out) * second_pole_step[2];
            v3 += (a3 - v3) * second_pole_step[3];

            sum += out;
        end
        out_mean = sum / SUBSTEPS;
    end

endmodule
