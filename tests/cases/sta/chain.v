// A footless stage after keeper stages, as in the block's footless tree
module chain (
    input  clk,
    input  [2:0] in,
    output out
);
    wire [2:0] launch;
    wire [2:0] first;
    wire       clk1, clk2, second;

    sky130_fd_sc_hd__dfrtn_1 flop0 (.CLK_N(clk), .D(in[0]), .RESET_B(1'b1), .Q(launch[0]));
    sky130_fd_sc_hd__dfrtn_1 flop1 (.CLK_N(clk), .D(in[1]), .RESET_B(1'b1), .Q(launch[1]));
    sky130_fd_sc_hd__dfrtn_1 flop2 (.CLK_N(clk), .D(in[2]), .RESET_B(1'b1), .Q(launch[2]));

    kolm__domino_pclk_1 pclk (.CLK(clk), .CLKD(clk1), .PCLK(clk2));

    kolm__and3_domino_keeper_1 keeper0 (.A(launch[0]), .B(launch[1]), .C(launch[2]), .CLK(clk1), .X(first[0]));
    kolm__and3_domino_keeper_1 keeper1 (.A(launch[1]), .B(launch[2]), .C(launch[0]), .CLK(clk1), .X(first[1]));
    kolm__and3_domino_keeper_1 keeper2 (.A(launch[2]), .B(launch[0]), .C(launch[1]), .CLK(clk1), .X(first[2]));

    kolm__and3_domino_footless_1 footless (.A(first[0]), .B(first[1]), .C(first[2]), .CLK(clk2), .X(second));

    sky130_fd_sc_hd__dlxtp_1 capture (.D(second), .GATE(clk), .Q(out));
endmodule
