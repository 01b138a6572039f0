// ----------------------------------------------------------------------
// astep_logic.sv  calibration search, encoders and correction adder
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module astep_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [15:1] COARSE,
    input  logic [31:1] FINE,
    output logic        CAL,
    output logic [4:0]  TRIM,
    output logic [7:0]  D,
    output logic        VALID,
    output logic        CAL_DONE
);

    localparam int CAL_STEPS = 5;

    // ------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------
    // One stage on the falling edge, so the first falling edge after
    // RST_N rises releases the logic and the search ends at the sixth.

    logic rst_sync_n;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) rst_sync_n <= 1'b0;
        else        rst_sync_n <= 1'b1;

    // ------------------------------------------------------------------
    // Encoders
    // ------------------------------------------------------------------

    function automatic logic [3:0] count_coarse(input logic [15:1] code);
        logic [3:0] ones;
        ones = '0;
        for (int i = 1; i <= 15; i++) ones = ones + 4'(code[i]);
        return ones;
    endfunction

    function automatic logic [4:0] count_fine(input logic [31:1] code);
        logic [4:0] ones;
        ones = '0;
        for (int i = 1; i <= 31; i++) ones = ones + 5'(code[i]);
        return ones;
    endfunction

    // ------------------------------------------------------------------
    // Coarse capture, rising edge
    // ------------------------------------------------------------------

    logic [3:0] coarse_ones;
    logic [2:0] step;

    always_ff @(posedge CLK or negedge rst_sync_n)
        if (!rst_sync_n) coarse_ones <= '0;
        else             coarse_ones <= count_coarse(COARSE);

    // CAL falls on the rising edge after the fifth calibration sample,
    // before the sampling edge of the first real conversion.
    always_ff @(posedge CLK or negedge rst_sync_n)
        if (!rst_sync_n)                   CAL <= 1'b1;
        else if (step >= 3'(CAL_STEPS - 1)) CAL <= 1'b0;

    // ------------------------------------------------------------------
    // Trim search and output, falling edge
    // ------------------------------------------------------------------

    logic       searching;
    logic       keep;
    logic [9:0] sum;
    logic [7:0] code;

    assign searching = step < 3'(CAL_STEPS);
    assign keep      = FINE[24];

    assign sum  = {coarse_ones, 4'b0000} + 10'(count_fine(FINE));
    assign code = (sum < 10'd8)   ? 8'd0   :
                  (sum > 10'd263) ? 8'd255 : 8'(sum - 10'd8);

    always_ff @(negedge CLK or negedge rst_sync_n)
        if (!rst_sync_n) begin
            step     <= '0;
            TRIM     <= 5'b10000;
            CAL_DONE <= 1'b0;
        end else if (searching) begin
            TRIM[3'd4 - step] <= keep;
            if (step != 3'(CAL_STEPS - 1)) TRIM[3'd3 - step] <= 1'b1;
            step     <= step + 3'd1;
            CAL_DONE <= (step == 3'(CAL_STEPS - 1));
        end

    always_ff @(negedge CLK or negedge rst_sync_n)
        if (!rst_sync_n) begin
            D     <= '0;
            VALID <= 1'b0;
        end else if (CAL_DONE) begin
            D     <= code;
            VALID <= 1'b1;
        end

endmodule
