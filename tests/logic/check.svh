// check.svh  shared check task of the logic benches
// Included inside a bench module that declares int failures.

task automatic check(input string what, input int got, input int want);
    if (got !== want) begin
        failures++;
        $display("FAIL %s: got %0d, expected %0d at %0t", what, got, want, $time);
    end
endtask
