// Testbench for the footed domino models, built with CELL defined as the
// model's name. Each sample line reads "sample GROUP STEP X" and
// tests/model.test checks the values.

`timescale 1ns / 1ps
module domino_tb;
    reg a, b, c, clk;
    wire x;
    integer vector;

    `CELL dut (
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

        // every input vector, set up during precharge
        for (vector = 0; vector < 8; vector = vector + 1) begin
            {a, b, c} = vector[2:0];
            #5 $display("sample vector_%b%b%b precharge %b", a, b, c, x);
            clk = 1'b1;
            #5 $display("sample vector_%b%b%b evaluate %b", a, b, c, x);
            clk = 1'b0;
            #5 $display("sample vector_%b%b%b clock_fall %b", a, b, c, x);
        end

        // last input rises during evaluate
        {a, b, c} = 3'b110;
        #5 clk = 1'b1;
        #5 $display("sample rise before %b", x);
        c = 1'b1;
        #5 $display("sample rise after %b", x);
        clk = 1'b0;
        #5 $display("sample rise precharge %b", x);

        // input falls during evaluate, then rises again before CLK falls
        {a, b, c} = 3'b111;
        #5 clk = 1'b1;
        #5 $display("sample fall before %b", x);
        b = 1'b0;
        #5 $display("sample fall after %b", x);
        b = 1'b1;
        #5 $display("sample fall restored %b", x);
        clk = 1'b0;
        #5 $display("sample fall precharge %b", x);

        // next cycle after the fall
        clk = 1'b1;
        #5 $display("sample next evaluate %b", x);
        clk = 1'b0;
        #5 $display("sample next precharge %b", x);

        // inputs fall during precharge
        {a, b, c} = 3'b111;
        #5 $display("sample quiet set %b", x);
        a = 1'b0;
        #5 $display("sample quiet fell %b", x);
        a = 1'b1;
        #5 $display("sample quiet rose %b", x);
        clk = 1'b1;
        #5 $display("sample quiet evaluate %b", x);
        clk = 1'b0;
        #5 a = 1'b0;
        #5 clk = 1'b1;
        #5 $display("sample quiet evaluate_low %b", x);
        clk = 1'b0;
        #5 $display("sample quiet precharge %b", x);

        $display("done");
        $finish;
    end
endmodule
