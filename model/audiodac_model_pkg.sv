`timescale 1ns / 1ps

package audiodac_model_pkg;

    localparam real PI = 3.141592653589793;

    // The model's parameters come from the block runs as plusargs, so one build
    // serves every corner. A missing one stops the run, because a default would
    // hide a failed block run.
    function automatic real parameter_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model parameter %s missing", name);
        return value;
    endfunction

endpackage
