`timescale 1ns / 1ps
module cic_tb;
    localparam real TCK = 31.25;
    localparam int SLACK = 4;
    localparam int NX = 1 << 17;

    logic clk = 0, reset_n = 0, range_in = 1;
    logic bs, stb, dvalid;
    logic [19:0] dout;

    pwsdm_model model (.clk, .reset_n, .range_in, .bs, .stb);
    cic dut (.clk, .reset_n, .range_in, .stb, .bs, .dout, .dvalid);

    always #(TCK / 2) clk = ~clk;

    // bits the cic took, +-1, and the sinc^3 kernels
    int x [0:NX-1];
    int h64 [0:189];
    int h32 [0:93];
    int n = 0, n_ev = 0, r = 64, last = -1, due = 0;
    int failures = 0, checked = 0;
    logic dv_prev = 0, took_prev = 0;

    // three boxcars of length r convolved, by direct count
    function automatic int sinc3(int r, int k);
        int s = 0;
        for (int a = 0; a < r; a++)
            for (int b = 0; b < r; b++)
                if (k - a - b >= 0 && k - a - b < r) s++;
        return s;
    endfunction

    // word whose newest sample is e, scaled to the r = 64 full scale
    function automatic int expected(int e, int r);
        int s = 0;
        for (int k = 0; k < 3 * r - 2; k++) s += (r == 64 ? h64[k] : h32[k]) * x[e - k];
        return r == 64 ? s : 8 * s;
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= 20) $display("fail at %0.0f ns, sample %0d: %s", $realtime, n, what);
    endtask

    // a word whose last sample is idx: first one 4r-1 samples after the event, then every r
    task automatic word(int idx);
        int e, want;
        if (last < 0) begin
            if (idx - n_ev < 4 * r - 1 || idx - n_ev > 4 * r - 1 + SLACK)
                fail($sformatf("first word %0d samples after the event, r = %0d", idx - n_ev, r));
        end else if (idx - last != r)
            fail($sformatf("words %0d samples apart, r = %0d", idx - last, r));
        last = idx;
        due = idx + r;
        // the integrators' pipeline: the newest bit of a word is 3 before the last one taken
        e = idx - 3;
        if (e - (3 * r - 3) >= n_ev) begin
            want = expected(e, r);
            checked++;
            if ($signed(dout) !== want)
                fail($sformatf("dout %0d, expected %0d", $signed(dout), want));
        end
    endtask

    // 2 ns before each rising edge: stb and bs settled, dout and dvalid from the last edge
    always @(negedge clk) begin
        #(TCK / 2 - 2);
        if (reset_n !== 1'b1) begin
            if (dvalid !== 1'b0) fail("dvalid high in reset");
        end else begin
            if (dvalid === 1'b1) begin
                if (dv_prev) fail("dvalid wider than one clk");
                else if (!took_prev) fail("dvalid after an edge that took no sample");
                else word(n - 1);
            end else if (dvalid !== 1'b0) fail("dvalid unknown");
            else if (n - 1 > due) begin
                fail($sformatf("word missing, r = %0d", r));
                due = NX;
            end
            if ($isunknown(stb) || stb && $isunknown(bs)) $fatal(1, "model: unknown stb or bs at %0.0f ns", $realtime);
            if (n == NX) $fatal(1, "more than %0d samples", NX);
            if (stb) x[n++] = bs ? 1 : -1;
            took_prev = stb;
        end
        dv_prev = dvalid === 1'b1;
    end

    task automatic restart();
        n_ev = n;
        r = range_in ? 64 : 32;
        last = -1;
        due = n_ev + 4 * r - 1 + SLACK;
        took_prev = 0;
    endtask

    // to a point mid-way between two words
    task automatic after_word(int cycles);
        for (int i = 0; i < 200 && dvalid !== 1'b1; i++) @(negedge clk);
        repeat (cycles) @(negedge clk);
        #1;
    endtask

    task automatic change_range();
        after_word(20);
        range_in = !range_in;
        restart();
    endtask

    task automatic reset_pulse();
        after_word(37);
        reset_n = 0;
        due = NX;
        repeat (5) @(negedge clk);
        #1 reset_n = 1;
        restart();
    endtask

    // one word is 64 clk cycles in both ranges
    task automatic words(int count);
        repeat (64 * count) @(negedge clk);
    endtask

    initial begin
        for (int k = 0; k < 190; k++) h64[k] = sinc3(64, k);
        for (int k = 0; k < 94; k++) h32[k] = sinc3(32, k);
        repeat (8) @(negedge clk);
        #1 reset_n = 1;
        restart();
        words(150);
        change_range();
        words(150);
        reset_pulse();
        words(100);
        change_range();
        words(100);
        reset_pulse();
        words(60);
        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $finish;
    end
endmodule
