// kolm__and3_domino_keeper_1: footed domino AND3 with a keeper.
// X follows CLK & A & B & C while the inputs only rise during evaluate. An
// input that falls while CLK is high has already discharged dyn, and the cell
// keeps X high until the next precharge, so the model drives X unknown from
// that fall until CLK falls.

`timescale 1ns / 1ps
`celldefine
module kolm__and3_domino_keeper_1 (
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

    assign X = fell_in_evaluate ? 1'bx : (CLK & A & B & C);

    // Delays at tt from the Liberty tables at 53.1 ps input transition and
    // 7.07 fF load, written by scripts/char/characterise.tcl
    specify
        (A => X) = 0.1943;
        (B => X) = 0.2053;
        (C => X) = 0.2131;
        (CLK => X) = (0.2203, 0.2241);
        // Checks at tt from the constraint tables at 122.5 ps on the input and on CLK
        $setup(negedge A, posedge CLK, -0.1638);
        $hold(negedge CLK, posedge A, -0.1044);
        $setup(negedge B, posedge CLK, -0.1499);
        $hold(negedge CLK, posedge B, -0.1181);
        $setup(negedge C, posedge CLK, -0.1351);
        $hold(negedge CLK, posedge C, -0.1249);
    endspecify
endmodule
`endcelldefine
