// ----------------------------------------------------------------------
// astep_logic_cosim.sv  astep_logic with vector ports for d_cosim
// ----------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim maps its pins onto the ports in declaration order, most
// significant bit first, and the Icarus shim passes 32 bits a port at most,
// so the inputs take two vectors:
//   control = {CLK, RST_N, COARSE[15:1]}   pins CLK RST_N C15 .. C1
//   fine    = FINE[31:1]                   pins F31 .. F1
//   status  = {CAL, TRIM[4:0], D[7:0], VALID, CAL_DONE}
//                                          pins CAL T4 .. T0 D7 .. D0 VALID CAL_DONE

module astep_logic_cosim (
    input  logic [16:0] control,
    input  logic [30:0] fine,
    output logic [15:0] status
);

    astep_logic logic_core (
        .CLK      (control[16]),
        .RST_N    (control[15]),
        .COARSE   (control[14:0]),
        .FINE     (fine),
        .CAL      (status[15]),
        .TRIM     (status[14:10]),
        .D        (status[9:2]),
        .VALID    (status[1]),
        .CAL_DONE (status[0])
    );

endmodule
