// ------------------------------------------------------------------------------
// agrella_gainctl_tb.sv  self-checking bench of the gain logic
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module agrella_gainctl_tb #(
    parameter int N_WAKE = 5,
    parameter int N_ACQ  = 7,
    parameter int SEED   = 7077          // fixed seed of the random sequence
);

    localparam real TCLK = 4.0;          // 250 MHz
    localparam int  NMAX = (N_WAKE > N_ACQ) ? N_WAKE : N_ACQ;
    // Long enough for some hundreds of windows at every window length
    localparam int  NRAND = (30 * NMAX > 4000) ? 30 * NMAX : 4000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [3:0]  code;
    logic        dcoc_on, pd;
    logic [11:0] g;
    logic        dcoc_en, dcoc_fast, fast;

    always #(TCLK / 2) clk = ~clk;

    agrella_gainctl #(.N_WAKE(N_WAKE), .N_ACQ(N_ACQ)) dut (
        .clk(clk), .rst_n(rst_n), .code(code), .dcoc_on(dcoc_on), .pd(pd),
        .g(g), .dcoc_en(dcoc_en), .dcoc_fast(dcoc_fast), .fast(fast)
    );

    // ---- Reference model ----
    // Code n raises the n lowest pins, all 12 from code 12 up. Each window counts the cycles it
    // has left, this one included: wake from reset release or pd falling, acquisition from
    // dcoc_en rising. pd cuts both and holds dcoc_en low.
    function automatic logic [11:0] therm(input logic [3:0] c);
        if (c >= 4'd12)
            return 12'hfff;
        return (12'h001 << c) - 12'h001;
    endfunction

    logic [14:0] want;                   // fast dcoc_fast dcoc_en g
    bit          m_asleep;
    bit          m_en;
    int          m_wake, m_acq;

    task automatic model_reset();
        m_asleep = 1;
        m_en     = 0;
        m_wake   = 0;
        m_acq    = 0;
        want     = '0;
    endtask

    task automatic model_edge();
        bit en_new, wake_now, acq_now;
        en_new = dcoc_on && !pd;

        if (pd)
            m_wake = 0;
        else if (m_asleep)
            m_wake = N_WAKE;
        wake_now = (m_wake > 0);
        if (m_wake > 0)
            m_wake--;

        if (!en_new)
            m_acq = 0;
        else if (!m_en)
            m_acq = N_ACQ;
        acq_now = (m_acq > 0);
        if (m_acq > 0)
            m_acq--;

        m_asleep = pd;
        m_en     = en_new;
        want     = {wake_now, wake_now || acq_now, en_new, therm(code)};
    endtask

    // ---- Checks ----
    int          failures = 0;
    int          checks   = 0;
    int          seed     = SEED;
    logic [14:0] got;

    assign got = {fast, dcoc_fast, dcoc_en, g};

    task automatic check(input string what);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("logic_tb: mismatch at %0t ps (%s): code %b dcoc_on %b pd %b rst_n %b, got %b, expected %b",
                         $time, what, code, dcoc_on, pd, rst_n, got, want);
        end
    endtask

    // The outputs may change only at a rising clock edge or when rst_n falls (zero-delay RTL).
    realtime t_edge = -1.0, t_rst = -1.0;
    always @(posedge clk) t_edge = $realtime;
    always @(negedge rst_n) t_rst = $realtime;
    always @(got) begin
        #0;  // let the edge and reset monitors above record this time step first
        if ($realtime != t_edge && $realtime != t_rst) begin
            failures++;
            if (failures <= 20)
                $display("logic_tb: outputs changed to %b at %0t ps, away from a clock edge or reset",
                         got, $time);
        end
    end

    // ---- Coverage of the cases that matter ----
    int n_wake_full = 0, n_acq_full = 0, n_wake_cut = 0, n_acq_cut = 0;
    int n_code_in_window = 0, n_code_after = 0, n_pd_in_window = 0, n_on_in_window = 0;
    int n_pd_at_release = 0;
    int run_fast = 0, run_acq = 0;
    bit acq_last = 0;
    logic [3:0] code_last = '0;

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if (code != code_last && (fast || dcoc_fast)) n_code_in_window++;
            if (code != code_last && !fast && !dcoc_fast) n_code_after++;
        end
        code_last = code;
        // run_acq counts only a dcoc_fast window that rose alone (dcoc_on raised while awake)
        run_fast = fast ? run_fast + 1 : 0;
        run_acq  = (dcoc_fast && !fast && (run_acq > 0 || !acq_last)) ? run_acq + 1 : 0;
        acq_last = dcoc_fast;
        if (run_fast == N_WAKE && N_WAKE > 0) n_wake_full++;
        if (run_acq == N_ACQ && N_ACQ > 0) n_acq_full++;
    end

    // ---- Stimulus ----
    function automatic int rand_below(input int n);
        return $unsigned($random(seed)) % n;
    endfunction

    // One clock cycle: new inputs half a cycle before the edge, then the edge.
    task automatic step(input logic [3:0] c, input logic on, input logic p);
        @(negedge clk);
        #0.5;
        if (fast || dcoc_fast) begin
            if (p && !pd) n_pd_in_window++;
            if (on != dcoc_on) n_on_in_window++;
        end
        code = c;
        dcoc_on = on;
        pd = p;
        #0.5 check("held between edges");
        @(posedge clk);
        if (rst_n === 1'b1)
            model_edge();
        else
            model_reset();
        #0.5 check("after the rising edge");
    endtask

    // A reset in mid-run: asserted offset_ns after the last check (in the high phase), held for
    // the given number of cycles (the inputs keep changing), released between edges.
    task automatic reset_pulse(input real offset_ns, input int cycles);
        if (fast) n_wake_cut++;
        if (dcoc_fast && !fast) n_acq_cut++;
        #(offset_ns) rst_n = 1'b0;
        #0.2 model_reset();
        check("reset asserted");
        repeat (cycles) step(4'(rand_below(16)), 1'(rand_below(2)), 1'(rand_below(2)));
        @(negedge clk);
        if (pd) n_pd_at_release++;
        #0.5 rst_n = 1'b1;
        #0.5 check("reset released, before the edge");
        @(posedge clk);
        model_edge();
        #0.5 check("first edge after release");
    endtask

    int planned;
    logic on_now, pd_now;
    int pd_left;

    initial begin
        rst_n   = 1'b1;
        code    = 4'd9;
        dcoc_on = 1'b1;
        pd      = 1'b0;
        // Start under reset (cleared asynchronously at 0.5 ns, held over three edges).
        reset_pulse(0.5, 3);
        planned = 3 + 3 * 2;

        // All 16 codes, up and then down, inside the wake window (short windows: then after it)
        // and again once every window has ended.
        for (int c = 0; c < 16; c++) step(4'(c), 1'b1, 1'b0);
        for (int c = 15; c >= 0; c--) step(4'(c), 1'b1, 1'b0);
        repeat (NMAX + 2) step(4'd12, 1'b1, 1'b0);
        for (int c = 0; c < 16; c++) step(4'(c), 1'b1, 1'b0);
        for (int c = 15; c >= 0; c--) step(4'(c), 1'b1, 1'b0);
        planned += 2 * (64 + NMAX + 2);

        // Seeded random codes every cycle; dcoc_on toggled and pd pulsed (1 cycle up to past
        // both windows) about once per window length, a reset about one cycle in 64 * NMAX.
        on_now  = 1'b1;
        pd_now  = 1'b0;
        pd_left = 0;
        for (int i = 0; i < NRAND; i++) begin
            if (pd_left > 0) begin
                pd_left--;
                pd_now = (pd_left > 0);
            end else if (rand_below(NMAX + 4) == 0) begin
                pd_left = (rand_below(2) == 0) ? 1 + rand_below(3) : 1 + rand_below(2 * NMAX + 4);
                pd_now  = 1'b1;
            end
            if (rand_below(NMAX + 4) == 0)
                on_now = !on_now;
            step(4'(rand_below(16)), on_now, pd_now);
            planned += 2;
            if (rand_below(64 * (NMAX + 1)) == 0) begin
                int n;
                n = rand_below(4);
                reset_pulse(0.1 + 0.1 * rand_below(12), n);
                planned += 3 + 2 * n;
            end
        end

        if (checks != planned) begin
            failures++;
            $display("logic_tb: %0d checks made, %0d planned", checks, planned);
        end

        // Every case must have been reached
        $display("logic_tb: N_WAKE %0d, N_ACQ %0d: %0d checks; whole wake windows %0d, whole acquisition windows %0d",
                 N_WAKE, N_ACQ, checks, n_wake_full, n_acq_full);
        $display("logic_tb: windows cut by reset %0d / %0d, pd in a window %0d, dcoc_on toggled in a window %0d, reset released under pd %0d",
                 n_wake_cut, n_acq_cut, n_pd_in_window, n_on_in_window, n_pd_at_release);
        $display("logic_tb: code changes in a window %0d, outside windows %0d", n_code_in_window, n_code_after);
        if (n_wake_full == 0 || n_acq_full == 0 || n_pd_in_window == 0 || n_on_in_window == 0
            || n_code_in_window == 0 || n_code_after == 0 || n_wake_cut + n_acq_cut == 0) begin
            failures++;
            $display("logic_tb: a case was never reached");
        end
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog: a hung bench ends without its figure line.
    initial begin
        #10ms;
        $display("logic_tb: watchdog, the bench did not finish");
        $fatal(1);
    end

endmodule
