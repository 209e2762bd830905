// agrella_gainctl_cosim: the gain logic as ngspice's d_cosim sees it (Icarus through ivlng).
// One input vector and one output vector, so that the ports' order in the XSPICE instance is
// fixed here: din = {clk, rst_n, code[3:0]}, dout = g[11:0], each listed MSB first in the
// instance line of benches/codes.sp. Built by `make logic` (build/logic/agrella_gainctl.vvp).

`timescale 1ns / 1ps

module agrella_gainctl_cosim (
    input  logic [5:0]  din,
    output logic [11:0] dout
);

    agrella_gainctl u_gainctl (
        .clk   (din[5]),
        .rst_n (din[4]),
        .code  (din[3:0]),
        .g     (dout)
    );

endmodule
