// agrella_gainctl: the gain logic of Agrella. A registered binary-to-thermometer decoder that
// drives the amplifier's 12 gain pins.
//
//   code n (0..12) raises g[0] .. g[n-1]: gain = -2 + n dB; g[j] high routes segment 12-j to RL,
//   so the smallest segment switches first (Agrella architecture, "Signal path").
//   codes 13..15 hold 12: all pins high (maximum gain), never a wrap to a low gain.
//   rst_n low clears every pin at once (asynchronous assert): code 0, the lowest gain, so the
//   amplifier comes up at its quietest setting whatever the clock does.
//   clk up to 250 MHz (flow/constraint.sdc: 4 ns).
//
// The pins come straight from flip-flops, so they switch together on one clock edge and carry no
// decoder glitch into the core's switch drivers.

`timescale 1ns / 1ps

module agrella_gainctl (
    input  logic        clk,
    input  logic        rst_n,   // active low, asynchronous assert; release it synchronously
    input  logic [3:0]  code,    // binary gain code, sampled on the rising edge of clk
    output logic [11:0] g        // thermometer gain pins, registered
);

    // Pin j is high for every code above j. Codes 13..15 are above every j (0..11), so the
    // clamp at 12 needs no term of its own.
    logic [11:0] therm;

    always_comb begin
        for (int j = 0; j < 12; j++)
            therm[j] = (code > j);      // code widened to 32 bits: no wrap
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            g <= '0;
        else
            g <= therm;
    end

endmodule
