// kolm__and3_domino_footless_1: footless domino AND3 with a keeper.
// X rises once CLK, A, B and C have all been high and stays high until CLK
// falls, because dyn stays discharged while the inputs fall in evaluate.
// With A, B and C all high while CLK is low, the precharge PMOS fights the
// stack and X is unknown.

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

    reg discharged;
    initial discharged = 1'b0;

    always @(negedge CLK)
        discharged = 1'b0;

    always @(CLK or A or B or C)
        if (CLK === 1'b1 && A === 1'b1 && B === 1'b1 && C === 1'b1)
            discharged = 1'b1;

    wire fights = (CLK === 1'b0) && A && B && C;

    always @(posedge fights)
        $display("%m: A, B and C high while CLK was low at %0t", $time);

    assign X = fights ? 1'bx : (CLK & (discharged | (A & B & C)));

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
