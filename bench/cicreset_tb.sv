`timescale 1ns / 1ps
module cicreset_tb;
    localparam real TCK = 31.25;

    // power-up: every flip-flop and reset_n unknown
    logic clk = 0, reset_n = 1'bx, range_in = 1;
    logic bs, stb, dvalid;
    logic [19:0] dout;
    int unknown = 0;
    logic counting = 0;

    pwsdm_model model (.clk, .reset_n, .range_in, .bs, .stb);
    cic dut (.clk, .reset_n, .range_in, .stb, .bs, .dout, .dvalid);

    always #(TCK / 2) clk = ~clk;

    // 1 ns after each rising edge, once reset has gone low; bit by bit, as Icarus 13's
    // $isunknown calls some known concatenations unknown
    always @(posedge clk) begin : count
        logic [20:0] o;
        #1 o = {dvalid, dout};
        if (counting)
            for (int i = 0; i < 21; i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) unknown++;
    end

    initial begin
        repeat (10) @(negedge clk);
        #1 reset_n = 0;
        counting = 1;
        repeat (200) @(negedge clk);
        #1 reset_n = 1;
        repeat (1000) @(negedge clk);
        #1 range_in = 0;
        repeat (1000) @(negedge clk);
        $display("unknown_bits = %0d", unknown);
        $finish;
    end
endmodule
