// test model without endmodule
module kolm__and3_static_1 (X, A, B, C);
    output X;
    input A, B, C;
    assign X = A & B & C;
