// ----------------------------------------------------------------------
// astep_frontend.sv  real-number model of the analog core
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module astep_frontend (
    input  real         vinp,
    input  real         vinn,
    input  logic        CLK,
    input  logic        CAL,
    input  logic [4:0]  TRIM,
    output logic [15:1] COARSE,
    output logic [31:1] FINE
);

    // ------------------------------------------------------------------
    // Parameters of the die, read from the file named by +astep_params
    // ------------------------------------------------------------------

    real gain;                      // residue gain over 8
    real offset;                    // residue at vin = 0 with no net unit charge, V
    real unit_charge [1:15];        // DAC charge of unit j, V at the input
    real cal_residue;               // residue with CAL, V
    real cm_cal;                    // residue common mode less F0 with CAL, V
    real cm_fit [0:2];              // common mode less F0 against the residue
    real coarse_threshold [1:15];   // ladder taps and offset, V at the input
    real fine_offset [1:31];        // trip point less the tap difference, V
    real fine_shift [1:31];         // trip point shift per V of common mode
    real tap [0:31][1:15];          // FPm - FNm at each TRIM code, V
    real noise_ktc;                 // input-referred, V rms
    real noise_ota;                 // input-referred, both phases, V rms
    real noise_comparator;          // at the comparator input, V rms

    // ------------------------------------------------------------------
    // State of the conversion in flight, visible to the benches
    // ------------------------------------------------------------------

    real  sampled;                  // input held at the sampling instant
    real  residue;                  // residue at the fine decision
    real  delta;                    // common mode less F0 at the fine decision
    logic cal_held;

    bit   noiseless;
    int   seed;

    // ------------------------------------------------------------------
    // Seeded Gaussian source
    // ------------------------------------------------------------------

    function automatic real uniform();
        int unsigned draw;
        draw = $random(seed);
        return (real'(draw) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian(input real sigma);
        real u1, u2;
        if (noiseless || sigma == 0.0) return 0.0;
        u1 = uniform();
        u2 = uniform();
        return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // ------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------
    // One record a line: a name, then indices, then one value. Every record
    // must appear exactly once; anything else stops the simulation.

    int count_gain, count_offset, count_cal_residue, count_cm_cal;
    int count_noise_ktc, count_noise_ota, count_noise_comparator;
    int count_unit [1:15];
    int count_coarse [1:15];
    int count_fine_offset [1:31];
    int count_fine_shift [1:31];
    int count_cm_fit [0:2];
    int count_tap [0:31][1:15];

    task automatic bad(input string path, input int line_number, input string line);
        $fatal(1, "astep_frontend: %s line %0d is not a parameter record: %s", path, line_number, line);
    endtask

    function automatic bit index_ok(input int index, input int low, input int high);
        return index >= low && index <= high;
    endfunction

    task automatic read_parameters(input string path);
        int    handle, line_number, fields, first, second;
        string line, name, rest;
        real   value;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "astep_frontend: cannot open parameter file '%s'", path);
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            line_number++;
            fields = $sscanf(line, "%s", name);
            if (fields < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;

            if (name == "gain" || name == "offset" || name == "cal_residue" || name == "cm_cal" ||
                name == "noise_ktc" || name == "noise_ota" || name == "noise_comparator") begin
                fields = $sscanf(line, "%s %f %s", name, value, rest);
                if (fields != 2) bad(path, line_number, line);
                if (name == "gain")             begin gain = value;             count_gain++;             end
                if (name == "offset")           begin offset = value;           count_offset++;           end
                if (name == "cal_residue")      begin cal_residue = value;      count_cal_residue++;      end
                if (name == "cm_cal")           begin cm_cal = value;           count_cm_cal++;           end
                if (name == "noise_ktc")        begin noise_ktc = value;        count_noise_ktc++;        end
                if (name == "noise_ota")        begin noise_ota = value;        count_noise_ota++;        end
                if (name == "noise_comparator") begin noise_comparator = value; count_noise_comparator++; end
            end else if (name == "unit" || name == "coarse" || name == "fine_offset" ||
                         name == "fine_shift" || name == "cm_fit") begin
                fields = $sscanf(line, "%s %d %f %s", name, first, value, rest);
                if (fields != 3) bad(path, line_number, line);
                if (name == "unit") begin
                    if (!index_ok(first, 1, 15)) bad(path, line_number, line);
                    unit_charge[first] = value;
                    count_unit[first]++;
                end
                if (name == "coarse") begin
                    if (!index_ok(first, 1, 15)) bad(path, line_number, line);
                    coarse_threshold[first] = value;
                    count_coarse[first]++;
                end
                if (name == "fine_offset") begin
                    if (!index_ok(first, 1, 31)) bad(path, line_number, line);
                    fine_offset[first] = value;
                    count_fine_offset[first]++;
                end
                if (name == "fine_shift") begin
                    if (!index_ok(first, 1, 31)) bad(path, line_number, line);
                    fine_shift[first] = value;
                    count_fine_shift[first]++;
                end
                if (name == "cm_fit") begin
                    if (!index_ok(first, 0, 2)) bad(path, line_number, line);
                    cm_fit[first] = value;
                    count_cm_fit[first]++;
                end
            end else if (name == "tap") begin
                fields = $sscanf(line, "%s %d %d %f %s", name, first, second, value, rest);
                if (fields != 4 || !index_ok(first, 0, 31) || !index_ok(second, 1, 15))
                    bad(path, line_number, line);
                tap[first][second] = value;
                count_tap[first][second]++;
            end else begin
                bad(path, line_number, line);
            end
        end
        $fclose(handle);

        check_count("gain", count_gain);
        check_count("offset", count_offset);
        check_count("cal_residue", count_cal_residue);
        check_count("cm_cal", count_cm_cal);
        check_count("noise_ktc", count_noise_ktc);
        check_count("noise_ota", count_noise_ota);
        check_count("noise_comparator", count_noise_comparator);
        for (int j = 1; j <= 15; j++) begin
            check_count($sformatf("unit %0d", j), count_unit[j]);
            check_count($sformatf("coarse %0d", j), count_coarse[j]);
        end
        for (int i = 1; i <= 31; i++) begin
            check_count($sformatf("fine_offset %0d", i), count_fine_offset[i]);
            check_count($sformatf("fine_shift %0d", i), count_fine_shift[i]);
        end
        for (int n = 0; n <= 2; n++) check_count($sformatf("cm_fit %0d", n), count_cm_fit[n]);
        for (int code = 0; code <= 31; code++)
            for (int m = 1; m <= 15; m++)
                check_count($sformatf("tap %0d %0d", code, m), count_tap[code][m]);
        if (gain <= 0.5 || gain >= 1.5) $fatal(1, "astep_frontend: gain %f is not a residue gain over 8", gain);
    endtask

    task automatic check_count(input string what, input int count);
        if (count != 1) $fatal(1, "astep_frontend: parameter '%s' appears %0d times, not once", what, count);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("astep_params=%s", path))
            $fatal(1, "astep_frontend: no +astep_params=FILE");
        if (!$value$plusargs("astep_seed=%d", seed)) seed = 1;
        noiseless = $test$plusargs("astep_noiseless");
        read_parameters(path);
        COARSE = '0;
        FINE   = '0;
    end

    // ------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------

    function automatic real common_mode(input real r);
        return cm_fit[0] + cm_fit[1] * r + cm_fit[2] * r * r;
    endfunction

    // Comparator i compares the residue with FPm - FNm above the middle
    // and FNm - FPm below it (m = |i - 16|). Where one input pair alone
    // conducts, the common mode moves the trip point by fine_shift.
    function automatic real fine_threshold(input int i, input int code, input real cm);
        real taps;
        if (i > 16)      taps = tap[code][i - 16];
        else if (i < 16) taps = -tap[code][16 - i];
        else             taps = 0.0;
        return taps + fine_offset[i] + fine_shift[i] * cm;
    endfunction

    // r = g (8 vin - sum of c_j q_j) + offset, c_j = +1 for a unit on
    // VREFP in the amplify phase and -1 on VREFN.
    function automatic real residue_of(input real vin, input logic [15:1] units);
        real charge;
        charge = 0.0;
        for (int j = 1; j <= 15; j++) charge += units[j] ? unit_charge[j] : -unit_charge[j];
        return gain * (8.0 * vin - charge) + offset;
    endfunction

    // ------------------------------------------------------------------
    // Sampling edge: input sampled, coarse flash, residue
    // ------------------------------------------------------------------
    // CAL is taken at the falling edge. The input switches open 0.5 ns
    // later and the coarse flash fires on the live input 1 ns after the
    // edge; its outputs are stable from about 2 ns until the next fall.

    logic [15:1] coarse_decision;

    always @(negedge CLK) begin
        cal_held = CAL;
        #0.5;
        sampled = vinp - vinn + gaussian(noise_ktc);
        #0.5;
        for (int j = 1; j <= 15; j++)
            coarse_decision[j] = (vinp - vinn + gaussian(noise_comparator)) > coarse_threshold[j];
        #1.0;
        COARSE = coarse_decision;

        // CAL samples the references and forces k = 15, so only the half
        // unit on the other reference moves charge.
        if (cal_held) begin
            residue = cal_residue;
            delta   = cm_cal;
        end else begin
            residue = residue_of(sampled, coarse_decision);
            delta   = common_mode(residue);
        end
        residue += 8.0 * gain * gaussian(noise_ota);
    end

    // ------------------------------------------------------------------
    // Fine flash at the rising edge
    // ------------------------------------------------------------------

    logic [31:1] fine_decision;

    always @(posedge CLK) begin
        for (int i = 1; i <= 31; i++)
            fine_decision[i] = (residue + gaussian(noise_comparator)) > fine_threshold(i, TRIM, delta);
        #2.0;
        FINE = fine_decision;
    end

endmodule
