module cic (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        range_in,
    input  logic        stb,
    input  logic        bs,
    output logic [19:0] dout,
    output logic        dvalid
);
    // range 1: fs = 32 MHz, r = 64; range 0: fs = 16 MHz, r = 32, output shifted left by 3
    logic       rg1, rsel, rsel_d;
    logic [5:0] count;
    logic [1:0] hold;
    logic signed [19:0] x, i1, i2, i3;
    logic signed [19:0] d1, d2, d3, c1, c2, c3;
    logic       last, clear;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {rg1, rsel, rsel_d} <= 3'b000;
        else {rg1, rsel, rsel_d} <= {range_in, rg1, rsel};

    assign clear = rsel != rsel_d;
    assign x = bs ? 20'sd1 : -20'sd1;
    assign last = stb && (rsel ? count == 6'd63 : count == 6'd31);

    // integrators at the sample rate; two's complement wrap is intended
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {i1, i2, i3} <= '0;
        else if (clear) {i1, i2, i3} <= '0;
        else if (stb) begin
            i1 <= i1 + x;
            i2 <= i2 + i1;
            i3 <= i3 + i2;
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) count <= '0;
        else if (clear) count <= '0;
        else if (stb) count <= last ? 6'd0 : count + 6'd1;

    // combs at the output rate, on i3 as it stands before the last sample's update
    always_comb begin
        c1 = i3 - d1;
        c2 = c1 - d2;
        c3 = c2 - d3;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            {d1, d2, d3} <= '0;
            dout <= '0;
            dvalid <= 1'b0;
            hold <= 2'd3;
        end else if (clear) begin
            {d1, d2, d3} <= '0;
            dout <= '0;
            dvalid <= 1'b0;
            hold <= 2'd3;
        end else if (last) begin
            d1 <= i3;
            d2 <= c1;
            d3 <= c2;
            dout <= rsel ? c3 : c3 <<< 3;
            dvalid <= hold == 2'd0;
            if (hold != 2'd0) hold <= hold - 2'd1;
        end else
            dvalid <= 1'b0;
endmodule
