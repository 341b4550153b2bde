// A small design of a library user's: six flops, two static AND3 cells and a
// keeper domino AND3, captured by a latch that is open while clk is high.
// The flops launch on the falling edge, so the domino inputs settle during
// precharge.
module user_and (
    input            clk,
    input      [5:0] in,
    output reg       out
);
    reg [5:0] launch;
    always @(negedge clk)
        launch <= in;

    wire low, high, x;
    kolm__and3_static_1 low_and (.A(launch[0]), .B(launch[1]), .C(launch[2]), .X(low));
    kolm__and3_static_1 high_and (.A(launch[3]), .B(launch[4]), .C(launch[5]), .X(high));
    kolm__and3_domino_keeper_1 both (.A(low), .B(high), .C(launch[0]), .CLK(clk), .X(x));

    always @(*)
        if (clk)
            out = x;
endmodule
