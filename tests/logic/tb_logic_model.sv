// ----------------------------------------------------------------------
// tb_logic_model.sv  self-checking bench of astep_logic around the model
// ----------------------------------------------------------------------
// The die comes from +astep_params (written by run.tcl) and runs with
// +astep_noiseless. Checks: the search ends within 6 conversions with
// the TRIM that the model's own threshold 24 calls for, VALID stays low
// until CAL_DONE, a slow ramp gives the ideal transfer within one code,
// and RST_N taken low in mid-conversion restarts the search.

`timescale 1ns/1ps

module tb_logic_model;

    localparam real PERIOD = 200.0;
    localparam real LSB    = 1.6 / 256.0;
    localparam int  RAMP   = 2048;          // conversions, about 8 a code

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vinp = 0.9;
    real        vinn = 0.9;
    logic [7:0] d;
    logic       valid;
    logic       cal_done;
    logic [4:0] trim;

    int failures = 0;

    astep_model dut (
        .vinp     (vinp),
        .vinn     (vinn),
        .CLK      (clk),
        .RST_N    (rst_n),
        .D        (d),
        .VALID    (valid),
        .CAL_DONE (cal_done),
        .TRIM     (trim)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    `include "check.svh"

    task automatic drive(input real v);
        vinp = 0.9 + v / 2.0;
        vinn = 0.9 - v / 2.0;
    endtask

    // The search keeps a bit when the calibration residue is above
    // threshold 24, so it ends at the highest code whose threshold lies
    // below that residue (0 if none).
    function automatic int trim_called_for();
        int  best;
        real threshold;
        best = 0;
        for (int code = 0; code < 32; code++) begin
            threshold = dut.frontend.fine_threshold(24, code, dut.frontend.cm_cal);
            if (dut.frontend.cal_residue > threshold) best = code;
        end
        return best;
    endfunction

    function automatic int ideal_code(input real v);
        int code;
        code = $floor(v / LSB) + 128;
        return (code < 0) ? 0 : (code > 255) ? 255 : code;
    endfunction

    // Count falling edges from RST_N rising to CAL_DONE, with VALID low
    // on the way; then check TRIM.
    task automatic search(input string what);
        int falls;
        falls = 0;
        while (!cal_done && falls < 10) begin
            @(negedge clk);
            falls++;
            #1.0;
            if (!cal_done) check({what, ": VALID before CAL_DONE"}, valid, 0);
        end
        check({what, ": conversions to CAL_DONE"}, falls, 6);
        check({what, ": TRIM"}, trim, trim_called_for());
        $display("%s: TRIM %0d, called for %0d", what, trim, trim_called_for());
    endtask

    // Ramp from below -FS to above +FS; D of the level sampled at a
    // falling edge is read after the next falling edge.
    task automatic ramp();
        real level, held;
        int  worst, miss, error;
        worst = 0;
        miss = 0;
        level = -0.82;
        drive(level);
        @(negedge clk);
        held = level;
        for (int n = 0; n < RAMP; n++) begin
            level = -0.82 + 1.64 * (n + 1) / RAMP;
            drive(level);
            @(negedge clk);
            #1.0;
            error = (d > ideal_code(held)) ? d - ideal_code(held) : ideal_code(held) - d;
            if ($isunknown(d) || error > 1) begin
                miss++;
                if (miss <= 5) $display("FAIL ramp: D %0d at %.5f V, ideal %0d", d, held, ideal_code(held));
            end else if (error > worst)
                worst = error;
            check("ramp: VALID", valid, 1);
            held = level;
        end
        failures += miss;
        $display("ramp: %0d conversions, %0d beyond one code, worst within %0d", RAMP, miss, worst);
    endtask

    initial begin
        drive(0.0);
        repeat (3) @(posedge clk);
        #50.0 rst_n = 1'b1;
        search("power-up");
        ramp();

        // RST_N low 60 ns into a conversion, for one period.
        @(negedge clk);
        #60.0 rst_n = 1'b0;
        #1.0;
        check("reset: CAL_DONE", cal_done, 0);
        check("reset: VALID", valid, 0);
        check("reset: TRIM", trim, 16);
        #(PERIOD) rst_n = 1'b1;
        search("restart");

        $display("die_failures = %0d", failures);
        $finish(0);
    end

endmodule
