// ----------------------------------------------------------------------
// tb_astep_logic.sv  self-checking bench of astep_logic
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module tb_astep_logic;

    // ------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------

    localparam real PERIOD = 200.0;
    localparam real LSB    = 1.6 / 256.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [15:1] coarse;
    logic [31:1] fine;
    logic        cal;
    logic [4:0]  trim;
    logic [7:0]  d;
    logic        valid;
    logic        cal_done;

    int  failures  = 0;
    int  unknown   = 0;
    real gain      = 1.0;
    real vin       = 0.0;
    real coarse_offset = 0.0;

    astep_logic dut (
        .CLK      (clk),
        .RST_N    (rst_n),
        .COARSE   (coarse),
        .FINE     (fine),
        .CAL      (cal),
        .TRIM     (trim),
        .D        (d),
        .VALID    (valid),
        .CAL_DONE (cal_done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------
    // Converter stand-in
    // ------------------------------------------------------------------

    function automatic real span(input logic [4:0] code);
        return 32.0 / (30.0 + 2.0 * (1.84 - code * 1.6 / 31.0));
    endfunction

    function automatic int expected_trim(input real g);
        int best = 0;
        for (int code = 0; code < 32; code++)
            if (span(5'(code)) < g) best = code;
        return best;
    endfunction

    function automatic int expected_code(input real v);
        int code = $floor(v / LSB) + 128;
        return (code < 0) ? 0 : (code > 255) ? 255 : code;
    endfunction

    // Core state of the conversion in flight, taken at the sampling edge.
    real         held_vin;
    logic        held_cal;
    logic [15:1] held_coarse;

    function automatic logic [15:1] thermometer_coarse(input real v);
        logic [15:1] code;
        for (int j = 1; j <= 15; j++) code[j] = (v + coarse_offset) > 0.1 * (j - 8);
        return code;
    endfunction

    function automatic logic [31:1] thermometer_fine(input real v, input logic cal_mode,
                                                     input logic [15:1] c, input logic [4:0] t);
        logic [31:1] code;
        real         residue;
        int          k;
        k = $countones(c);
        if (cal_mode) residue = 0.4 * gain;
        else          residue = gain * (8.0 * v - 0.4 * (2 * k - 15));
        for (int i = 1; i <= 31; i++) code[i] = residue > (i - 16) * 0.05 * span(t);
        return code;
    endfunction

    // Outputs are garbage 1 ns after each edge and settle 5 ns later.
    always @(negedge clk) begin
        held_vin    = vin;
        held_cal    = cal;
        held_coarse = held_cal ? '1 : thermometer_coarse(held_vin);
        #1.0 coarse = ~coarse;
        #4.0 coarse = held_coarse;
    end

    always @(posedge clk) begin
        logic [31:1] decision;
        #0.1 decision = thermometer_fine(held_vin, held_cal, held_coarse, trim);
        #0.9 fine = {fine[30:1], ~fine[31]};
        #4.0 fine = decision;
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    `include "check.svh"

    task automatic count_unknown();
        logic [15:0] outputs;
        outputs = {cal, trim, d, valid, cal_done};
        unknown = 0;
        for (int i = 0; i < 16; i++) if ($isunknown(outputs[i])) unknown++;
    endtask

    // Release RST_N at a phase after a rising edge, then follow the search.
    task automatic calibrate(input real phase, input real g, input bit codes = 1'b1);
        int  falls = 0, rises = 0;
        int  done_fall = -1, cal_rise = -1, valid_fall = -1;
        int  test_code[6] = '{128, 127, 0, 255, 144, 87};
        real level;

        gain  = g;
        vin   = 0.8 - 0.5 * LSB;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(phase) rst_n = 1'b1;

        check("reset CAL", cal, 1);
        check("reset TRIM", trim, 16);
        check("reset VALID", valid, 0);
        check("reset CAL_DONE", cal_done, 0);
        check("reset D", d, 0);

        fork
            while (falls < 8) begin
                @(negedge clk);
                falls++;
                #0.01;
                if (cal_done && done_fall < 0) done_fall = falls;
                if (valid && valid_fall < 0) valid_fall = falls;
            end
            while (rises < 8) begin
                @(posedge clk);
                if (falls >= 1) begin
                    rises++;
                    #0.01;
                    if (!cal && cal_rise < 0) cal_rise = rises;
                end
            end
        join

        check($sformatf("CAL_DONE edge (phase %.1f g %.3f)", phase, g), done_fall, 6);
        check($sformatf("CAL edge (phase %.1f g %.3f)", phase, g), cal_rise, 5);
        check($sformatf("VALID edge (phase %.1f g %.3f)", phase, g), valid_fall, 7);
        check($sformatf("TRIM (g %.3f)", g), trim, expected_trim(g));

        // Two conversions in flight, so each level is held for two falling edges.
        foreach (test_code[i]) begin
            level = (test_code[i] - 127.5) * LSB;
            vin   = level;
            repeat (2) @(negedge clk);
            #0.01;
            if (codes) check($sformatf("D at vin %.4f (g %.3f)", level, g), d, expected_code(level));
            check("VALID held", valid, 1);
            check("CAL_DONE held", cal_done, 1);
        end
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    real phases[4] = '{1.0, 50.0, 101.0, 150.0};
    real gains[5]  = '{0.955, 0.98, 1.0, 1.017, 1.045};

    initial begin
        coarse = '0;
        fine   = '0;
        rst_n  = 1'b0;

        // Reset test
        repeat (3) @(posedge clk);
        #1.0 count_unknown();
        check("unknown outputs in reset", unknown, 0);
        $display("reset outputs unknown: %0d", unknown);

        foreach (phases[p])
            foreach (gains[i])
                calibrate(phases[p], gains[i]);

        // Redundancy: coarse errors within 50 mV leave D unchanged.
        coarse_offset = 0.04;
        calibrate(50.0, 1.0);
        coarse_offset = -0.04;
        calibrate(50.0, 1.0);
        coarse_offset = 0.0;

        // Gains beyond the trim range end at its codes.
        calibrate(50.0, 0.90, 1'b0);
        calibrate(50.0, 1.10, 1'b0);

        $display("reset_unknown = %0d", unknown);
        $display("standin_failures = %0d", failures);
        $finish(0);
    end

endmodule
