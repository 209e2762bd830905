// ------------------------------------------------------------------------------
// agrella_gainctl_cosim.sv  gain logic wrapper for d_cosim
// ------------------------------------------------------------------------------

// One input and one output vector: Verilator's vlnggen reorders separate ports.

`timescale 1ns / 1ps

module agrella_gainctl_cosim #(
    parameter int N_WAKE = 2500,
    parameter int N_ACQ  = 3750
) (
    input  logic [7:0]  din,             // clk rst_n pd dcoc_on code[3:0]
    output logic [14:0] dout             // fast dcoc_fast dcoc_en g[11:0]
);

    agrella_gainctl #(
        .N_WAKE (N_WAKE),
        .N_ACQ  (N_ACQ)
    ) u_gainctl (
        .clk       (din[7]),
        .rst_n     (din[6]),
        .pd        (din[5]),
        .dcoc_on   (din[4]),
        .code      (din[3:0]),
        .g         (dout[11:0]),
        .dcoc_en   (dout[12]),
        .dcoc_fast (dout[13]),
        .fast      (dout[14])
    );

endmodule
