// ------------------------------------------------------------------------------
// agrella_gainctl_reset_tb.sv  reset test of the gain logic
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module agrella_gainctl_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [3:0]  code;
    logic        dcoc_on, pd;
    logic [11:0] g;
    logic        dcoc_en, dcoc_fast, fast;
    logic [14:0] outs;

    always #2 clk = ~clk;   // 250 MHz

    agrella_gainctl dut (
        .clk(clk), .rst_n(rst_n), .code(code), .dcoc_on(dcoc_on), .pd(pd),
        .g(g), .dcoc_en(dcoc_en), .dcoc_fast(dcoc_fast), .fast(fast)
    );

    assign outs = {fast, dcoc_fast, dcoc_en, g};

    int unknowns = 0;
    int samples  = 0;

    task automatic sample(input string what);
        int n = 0;
        for (int j = 0; j < 15; j++)
            if (outs[j] !== 1'b0 && outs[j] !== 1'b1) n++;
        samples++;
        unknowns += n;
        if (n > 0)
            $display("logic_reset_tb: %0d unknown bits at %0t ps (%s): fast dcoc_fast dcoc_en g %b",
                     n, $time, what, outs);
    endtask

    initial begin
        rst_n   = 1'bx;
        code    = 4'bx;
        dcoc_on = 1'bx;
        pd      = 1'bx;
        #0.7 rst_n = 1'b0;
        #0.3 sample("reset asserted, no clock edge yet");
        repeat (4) begin
            @(posedge clk);
            #0.5 sample("under reset, inputs unknown");
        end
        @(negedge clk);
        code    = 4'd5;
        dcoc_on = 1'b1;
        pd      = 1'b0;
        #0.5 rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #0.5 sample("after release, code 5, dcoc_on high");
        end
        if (samples != 9) begin
            $display("logic_reset_tb: %0d samples taken, 9 planned", samples);
            unknowns += 15 * (9 - samples);
        end
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #1us;
        $display("logic_reset_tb: watchdog, the test did not finish");
        $fatal(1);
    end

endmodule
