// ------------------------------------------------------------------------------
// agrella_gainctl.sv  gain pins and servo windows of one channel
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module agrella_gainctl #(
    parameter int N_WAKE = 2500,         // 10 us at 250 MHz
    parameter int N_ACQ  = 3750          // 15 us at 250 MHz
) (
    input  logic        clk,
    input  logic        rst_n,           // active low, asynchronous assert; release it synchronously
    input  logic [3:0]  code,            // binary gain code, sampled on the rising edge of clk
    input  logic        dcoc_on,
    input  logic        pd,
    output logic [11:0] g,               // thermometer gain pins, registered
    output logic        dcoc_en,
    output logic        dcoc_fast,
    output logic        fast
);

    // Window counters
    // The counters are 12-bit LFSRs (x^12 + x^6 + x^4 + x + 1, period 4095) with the last cycle
    // flagged one cycle ahead, so that no carry chain and no compare lies between a counter and
    // a pin's flip-flop: a binary down counter missed the 4 ns clock by 2.1 ns at ss, -40 C,
    // 1.60 V. A window loads START and flags its last cycle when the counter reaches LAST.
    localparam logic [11:0] START = 12'h001;

    function automatic logic [11:0] lfsr_next(input logic [11:0] s);
        return {s[10:0], s[11] ^ s[5] ^ s[3] ^ s[0]};
    endfunction

    function automatic logic [11:0] lfsr_after(input int steps);
        logic [11:0] s = START;
        for (int i = 0; i < steps; i++)
            s = lfsr_next(s);
        return s;
    endfunction

    localparam logic [11:0] WAKE_LAST = lfsr_after((N_WAKE > 1) ? N_WAKE - 2 : 0);
    localparam logic [11:0] ACQ_LAST  = lfsr_after((N_ACQ > 1) ? N_ACQ - 2 : 0);

    if (N_WAKE > 4095 || N_ACQ > 4095)
        $error("agrella_gainctl: N_WAKE and N_ACQ must not exceed 4095, the counters' period");

    // Gain pins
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

    // Servo windows
    // awake is cleared by reset and by pd, so the first edge that samples pd low after either
    // one starts the wake window. fast doubles as the wake window's state, and acq_on holds the
    // acquisition window's.
    logic        awake, acq_on, wake_last, acq_last;
    logic [11:0] wake_count, acq_count;
    logic        en_next, wake_start, acq_start, wake_next, acq_next;

    always_comb begin
        en_next    = dcoc_on && !pd;
        wake_start = !awake && !pd && (N_WAKE > 0);
        acq_start  = en_next && !dcoc_en && (N_ACQ > 0);
        wake_next  = !pd && (wake_start || (fast && !wake_last));
        acq_next   = en_next && (acq_start || (acq_on && !acq_last));
    end

    // Counters
    // No reset here: a counter is loaded when its window starts and read only while the window
    // is open. Keeping them off rst_n leaves its removal check at slow repairable (with all 40
    // flip-flops on it, the flow left -0.26 ns).
    always_ff @(posedge clk) begin
        if (wake_start) begin
            wake_count <= START;
            wake_last  <= (N_WAKE == 1);
        end else if (wake_next) begin
            wake_count <= lfsr_next(wake_count);
            wake_last  <= (wake_count == WAKE_LAST);
        end else begin
            wake_last <= 1'b0;
        end

        if (acq_start) begin
            acq_count <= START;
            acq_last  <= (N_ACQ == 1);
        end else if (acq_next) begin
            acq_count <= lfsr_next(acq_count);
            acq_last  <= (acq_count == ACQ_LAST);
        end else begin
            acq_last <= 1'b0;
        end
    end

    // Window states and servo pins
    // pd high ends the wake window and dcoc_en low ends the acquisition window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            awake     <= 1'b0;
            acq_on    <= 1'b0;
            dcoc_en   <= 1'b0;
            dcoc_fast <= 1'b0;
            fast      <= 1'b0;
        end else begin
            awake     <= !pd;
            acq_on    <= acq_next;
            dcoc_en   <= en_next;
            dcoc_fast <= wake_next || acq_next;
            fast      <= wake_next;
        end
    end

endmodule
