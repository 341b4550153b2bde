// Testbench for the footless domino model in legal cycles only: inputs rise
// after CLK rises and are all low again before CLK falls

`timescale 1ns / 1ps
module footless_tb;
    reg a, b, c, clk;
    wire x;
    integer vector;

    kolm__and3_domino_footless_1 dut (
        .X(x),
        .A(a),
        .B(b),
        .C(c),
        .CLK(clk)
    );

    initial begin
        clk = 1'b0;
        {a, b, c} = 3'b000;
        #5;

        // every input vector, raised in evaluate and dropped before CLK falls
        for (vector = 0; vector < 8; vector = vector + 1) begin
            clk = 1'b1;
            #2 {a, b, c} = vector[2:0];
            #5 $display("sample legal_%b%b%b evaluate %b", a, b, c, x);
            {a, b, c} = 3'b000;
            #3 $display("sample legal_%b%b%b held %b", vector[2], vector[1], vector[0], x);
            #4 clk = 1'b0;
            #5 $display("sample legal_%b%b%b precharge %b", vector[2], vector[1], vector[0], x);
        end

        // inputs fall one at a time
        clk = 1'b1;
        #2 {a, b, c} = 3'b111;
        #3 a = 1'b0;
        #2 $display("sample staggered a_fell %b", x);
        b = 1'b0;
        #2 $display("sample staggered b_fell %b", x);
        c = 1'b0;
        #2 $display("sample staggered c_fell %b", x);
        clk = 1'b0;
        #5 $display("sample staggered precharge %b", x);

        // one input falls before the last one rises, then rises again
        clk = 1'b1;
        #2 {a, b} = 2'b11;
        #2 a = 1'b0;
        #2 c = 1'b1;
        #2 $display("sample late c_rose %b", x);
        a = 1'b1;
        #2 $display("sample late a_rose %b", x);
        {a, b, c} = 3'b000;
        #2 $display("sample late held %b", x);
        clk = 1'b0;
        #5 $display("sample late precharge %b", x);

        $display("done");
        $finish;
    end
endmodule
