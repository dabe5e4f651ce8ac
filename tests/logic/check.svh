localparam realtime CLOCK_PERIOD = 177.154ns;

int failures = 0;

task automatic check(input string name, input bit pass, input string detail);
    $display("%s %s: %s", pass ? "pass" : "FAIL", name, detail);
    if (!pass)
        failures++;
endtask

task automatic finish_checks();
    if (failures != 0)
        $fatal(1, "%0d check(s) failed", failures);
    $finish;
endtask
