// kolm__and3_domino_footless_1: footless domino AND3 with a keeper.
// X follows CLK & A & B & C while the inputs rise only during evaluate and are
// all low before CLK falls. With A, B and C all high while CLK is low, the
// precharge PMOS fights the stack and X is unknown. An input falling while
// CLK is high leaves X unknown until CLK falls, as in the footed cells.

`timescale 1ns / 1ps
`celldefine
module kolm__and3_domino_footless_1 (
    X,
    A,
    B,
    C,
    CLK
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output X;
    input  A;
    input  B;
    input  C;
    input  CLK;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif

    reg fell_in_evaluate;
    initial fell_in_evaluate = 1'b0;

    always @(negedge CLK)
        fell_in_evaluate = 1'b0;

    always @(negedge A or negedge B or negedge C)
        if (CLK === 1'b1) begin
            fell_in_evaluate = 1'b1;
            $display("%m: input fell while CLK was high at %0t", $time);
        end

    wire fights = (CLK === 1'b0) && A && B && C;

    always @(posedge fights)
        $display("%m: A, B and C high while CLK was low at %0t", $time);

    assign X = (fell_in_evaluate || fights) ? 1'bx : (CLK & A & B & C);

    // Delays at tt from the Liberty tables at 53.1 ps input transition and
    // 7.07 fF load, written by scripts/char/characterise.tcl
    specify
        (A => X) = 0.1707;
        (B => X) = 0.1762;
        (C => X) = 0.1781;
        (CLK => X) = 0.1849;
        // Checks at tt from the constraint tables at 122.5 ps on the input and on CLK
        $setup(negedge A, negedge CLK, -0.1040);
        $hold(posedge CLK, posedge A, -0.1377);
        $setup(negedge B, negedge CLK, -0.1119);
        $hold(posedge CLK, posedge B, -0.1395);
        $setup(negedge C, negedge CLK, -0.1168);
        $hold(posedge CLK, posedge C, -0.1354);
    endspecify
endmodule
`endcelldefine
