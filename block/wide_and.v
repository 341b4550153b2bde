// wide_and: one 27-input AND of the same 27 launch flops in each topology
// (static, keeper, inner precharge, footless), so that the four trees can be
// compared in one routed block. The flops launch on the falling clock edge,
// during precharge, and a latch that is open while clk is high captures each
// tree's output. Each tree is three levels of AND3 cells, 9, 3 and 1.
module wide_and (
    input         clk,
    input  [26:0] in,
    output [3:0]  out
);
    reg [26:0] launch;
    always @(negedge clk)
        launch <= in;

    wire static_x, keeper_x, inner_x, footless_x;

    static_tree static_and (.in(launch), .x(static_x));
    domino_tree #(.TOPOLOGY(0)) keeper_and (.clk(clk), .in(launch), .x(keeper_x));
    domino_tree #(.TOPOLOGY(1)) inner_and (.clk(clk), .in(launch), .x(inner_x));
    footless_tree footless_and (.clk(clk), .in(launch), .x(footless_x));

    reg [3:0] capture;
    always @(*)
        if (clk)
            capture = {footless_x, inner_x, keeper_x, static_x};
    assign out = capture;
endmodule

module static_tree (
    input  [26:0] in,
    output        x
);
    wire [8:0] first;
    wire [2:0] second;
    genvar i;
    generate
        for (i = 0; i < 9; i = i + 1) begin : level1
            kolm__and3_static_1 cell (.A(in[3*i]), .B(in[3*i+1]), .C(in[3*i+2]), .X(first[i]));
        end
        for (i = 0; i < 3; i = i + 1) begin : level2
            kolm__and3_static_1 cell (.A(first[3*i]), .B(first[3*i+1]), .C(first[3*i+2]), .X(second[i]));
        end
    endgenerate
    kolm__and3_static_1 level3 (.A(second[0]), .B(second[1]), .C(second[2]), .X(x));
endmodule

// Footed domino tree: every level on clk. TOPOLOGY 0 is the keeper cell,
// 1 the inner precharge cell.
module domino_tree #(parameter TOPOLOGY = 0) (
    input         clk,
    input  [26:0] in,
    output        x
);
    wire [8:0] first;
    wire [2:0] second;
    genvar i;
    generate
        if (TOPOLOGY == 0) begin : keeper
            for (i = 0; i < 9; i = i + 1) begin : level1
                kolm__and3_domino_keeper_1 cell (.A(in[3*i]), .B(in[3*i+1]), .C(in[3*i+2]), .CLK(clk), .X(first[i]));
            end
            for (i = 0; i < 3; i = i + 1) begin : level2
                kolm__and3_domino_keeper_1 cell (.A(first[3*i]), .B(first[3*i+1]), .C(first[3*i+2]), .CLK(clk), .X(second[i]));
            end
            kolm__and3_domino_keeper_1 level3 (.A(second[0]), .B(second[1]), .C(second[2]), .CLK(clk), .X(x));
        end else begin : inner
            for (i = 0; i < 9; i = i + 1) begin : level1
                kolm__and3_domino_inner_precharge_1 cell (.A(in[3*i]), .B(in[3*i+1]), .C(in[3*i+2]), .CLK(clk), .X(first[i]));
            end
            for (i = 0; i < 3; i = i + 1) begin : level2
                kolm__and3_domino_inner_precharge_1 cell (.A(first[3*i]), .B(first[3*i+1]), .C(first[3*i+2]), .CLK(clk), .X(second[i]));
            end
            kolm__and3_domino_inner_precharge_1 level3 (.A(second[0]), .B(second[1]), .C(second[2]), .CLK(clk), .X(x));
        end
    endgenerate
endmodule

// Footless tree: keeper cells at level 1, footless cells above. Level 1
// runs on the first precharge clock cell's CLKD and level 2 on its PCLK,
// which rises with CLK and falls after a replica of level 1 has precharged.
// Level 3 runs on the PCLK of a second cell clocked by the first PCLK.
module footless_tree (
    input         clk,
    input  [26:0] in,
    output        x
);
    wire [8:0] first;
    wire [2:0] second;
    wire       clk1, clk2, clk3;

    kolm__domino_pclk_1 pclk2 (.CLK(clk), .CLKD(clk1), .PCLK(clk2));
    kolm__domino_pclk_1 pclk3 (.CLK(clk2), .CLKD(), .PCLK(clk3));

    genvar i;
    generate
        for (i = 0; i < 9; i = i + 1) begin : level1
            kolm__and3_domino_keeper_1 cell (.A(in[3*i]), .B(in[3*i+1]), .C(in[3*i+2]), .CLK(clk1), .X(first[i]));
        end
        for (i = 0; i < 3; i = i + 1) begin : level2
            kolm__and3_domino_footless_1 cell (.A(first[3*i]), .B(first[3*i+1]), .C(first[3*i+2]), .CLK(clk2), .X(second[i]));
        end
    endgenerate
    kolm__and3_domino_footless_1 level3 (.A(second[0]), .B(second[1]), .C(second[2]), .CLK(clk3), .X(x));
endmodule
