`timescale 1ns / 1ps
// the model on the benches' clock and reset; writes "time bs" at rising clk edges
module model_tb;
    real period = 31.25, trel = 270.625, start = 4000, stop = 24000;
    int range_sel = 0, every = 1, samples = 0, count = 0, fd;
    string out = "bits.txt";
    logic clk = 0, reset_n = 0, range_in;
    logic bs, stb;

    pwsdm_model dut (.clk(clk), .reset_n(reset_n), .range_in(range_in), .bs(bs), .stb(stb));

    initial begin
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("trel=%f", trel));
        void'($value$plusargs("start=%f", start));
        void'($value$plusargs("stop=%f", stop));
        void'($value$plusargs("range=%d", range_sel));
        void'($value$plusargs("every=%d", every));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("out=%s", out));
        range_in = range_sel[0];
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "model_tb: cannot write %s", out);
        // first rising edge at 5 ns, as in the benches
        #5.0 clk = 1;
        forever #(period / 2) clk = ~clk;
    end

    initial begin
        #(trel) reset_n = 1;
    end

    // samples > 0 takes that many sampling edges from start; otherwise every edge up to stop
    always @(posedge clk) begin
        if ($realtime >= start && (every != 0 || stb)) begin
            $fdisplay(fd, "%.6f %0d", $realtime, bs);
            count++;
        end
        if ((samples > 0 && count >= samples) || (samples == 0 && $realtime >= stop)) begin
            $fclose(fd);
            $finish;
        end
    end
endmodule
