// ----------------------------------------------------------------------
// astep_model_run.sv  calibrates the model, then converts an input list
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module astep_model_run;

    real         period = 200.0;
    real         vcm    = 0.9;
    real         vinp, vinn;
    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic [7:0]  d;
    logic        valid, cal_done;
    logic [4:0]  trim;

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

    // CLK rises at whole periods
    initial forever begin
        #(period / 2.0) clk = 1'b0;
        #(period / 2.0) clk = 1'b1;
    end

    // ------------------------------------------------------------------
    // Input list: per conversion, the differential input at the sampling
    // instant and at the coarse decision 0.5 ns later
    // ------------------------------------------------------------------

    real at_sample [$];
    real at_coarse [$];
    int  codes [$];

    task automatic read_inputs(input string path);
        int    handle, fields, line_number;
        string line;
        real   first, second;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "astep_model_run: cannot open input list '%s'", path);
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            line_number++;
            fields = $sscanf(line, "%f %f", first, second);
            if (fields != 2) $fatal(1, "astep_model_run: %s line %0d is not two numbers", path, line_number);
            at_sample.push_back(first);
            at_coarse.push_back(second);
        end
        $fclose(handle);
        if (at_sample.size() == 0) $fatal(1, "astep_model_run: %s holds no input", path);
    endtask

    task automatic drive(input real v);
        vinp = vcm + v / 2.0;
        vinn = vcm - v / 2.0;
    endtask

    // ------------------------------------------------------------------
    // Search steps as the model takes them
    // ------------------------------------------------------------------
    // Decisions 1 to 5 follow the calibration samples at falls 1 to 5
    // after RST_N rises.

    int falls = 0;

    always @(posedge clk) begin
        if (falls >= 1 && falls <= 5) begin
            #1.0;
            $display("search %0d %0d %.6e %.6e %.6e %0d", falls, trim,
                     dut.frontend.residue, dut.frontend.delta,
                     dut.frontend.fine_threshold(24, trim, dut.frontend.delta),
                     dut.frontend.fine_decision[24]);
        end
    end

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    // Conversion n is sampled at fall 6 + n, where CAL_DONE rises, and its
    // code is in D from fall 7 + n.

    initial begin
        string inputs, output_path;
        int    handle;
        real   period_ns;

        if (!$value$plusargs("astep_inputs=%s", inputs)) $fatal(1, "astep_model_run: no +astep_inputs=FILE");
        if (!$value$plusargs("astep_codes=%s", output_path)) $fatal(1, "astep_model_run: no +astep_codes=FILE");
        if ($value$plusargs("astep_period_ns=%f", period_ns)) period = period_ns;
        read_inputs(inputs);
        drive(0.0);

        repeat (3) @(posedge clk);
        #(0.25 * period) rst_n = 1'b1;

        forever begin
            @(negedge clk);
            falls++;
            #0.1;
            if (falls == 6 && !cal_done) $fatal(1, "astep_model_run: CAL_DONE low at the sixth fall");
            if (falls - 7 >= 0) begin
                if (!valid) $fatal(1, "astep_model_run: VALID low at fall %0d", falls);
                codes.push_back(d);
                if (codes.size() == at_sample.size()) break;
            end
            if (falls - 6 >= 0 && falls - 6 < at_sample.size()) begin
                #0.15 drive(at_sample[falls - 6]);
                #0.5  drive(at_coarse[falls - 6]);
            end
        end

        handle = $fopen(output_path, "w");
        if (handle == 0) $fatal(1, "astep_model_run: cannot write '%s'", output_path);
        foreach (codes[n]) $fwrite(handle, "%0d\n", codes[n]);
        $fclose(handle);
        $display("trim %0d", trim);
        $display("conversions %0d", codes.size());
        $finish(0);
    end

endmodule
