`timescale 1ns / 1ps

package audiodac_model_pkg;

    localparam real PI = 3.141592653589793;
    localparam real FULL_SCALE = 32768.0;

    // The model's parameters come from the block runs as plusargs, so one build
    // serves every corner. A missing one stops the run, because a default would
    // hide a failed block run.
    function automatic real parameter_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model parameter %s missing", name);
        return value;
    endfunction

    // a sample of the tone, rounded half away from zero and held to 16 bits
    function automatic logic signed [15:0] quantize(input real value);
        real rounded;
        rounded = (value >= 0.0) ? $floor(value + 0.5) : -$floor(-value + 0.5);
        if (rounded > 32767.0)
            rounded = 32767.0;
        if (rounded < -32768.0)
            rounded = -32768.0;
        return 16'(int'(rounded));
    endfunction

endpackage
