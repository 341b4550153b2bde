// Testbench for the kolm__and3_static_1 model, one sample line per input vector

`timescale 1ns / 1ps
module static_tb;
    reg a, b, c;
    wire x;
    integer vector;

    kolm__and3_static_1 dut (
        .X(x),
        .A(a),
        .B(b),
        .C(c)
    );

    initial begin
        for (vector = 0; vector < 8; vector = vector + 1) begin
            {a, b, c} = vector[2:0];
            #5 $display("sample vector_%b%b%b static %b", a, b, c, x);
        end
        $display("done");
        $finish;
    end
endmodule
