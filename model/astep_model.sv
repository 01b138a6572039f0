// ----------------------------------------------------------------------
// astep_model.sv  real-number front end with the calibration logic
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module astep_model (
    input  real         vinp,
    input  real         vinn,
    input  logic        CLK,
    input  logic        RST_N,
    output logic [7:0]  D,
    output logic        VALID,
    output logic        CAL_DONE,
    output logic [4:0]  TRIM
);

    logic [15:1] coarse;
    logic [31:1] fine;
    logic        cal;

    astep_frontend frontend (
        .vinp   (vinp),
        .vinn   (vinn),
        .CLK    (CLK),
        .CAL    (cal),
        .TRIM   (TRIM),
        .COARSE (coarse),
        .FINE   (fine)
    );

    astep_logic logic_core (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .COARSE   (coarse),
        .FINE     (fine),
        .CAL      (cal),
        .TRIM     (TRIM),
        .D        (D),
        .VALID    (VALID),
        .CAL_DONE (CAL_DONE)
    );

endmodule
