// kolm__and3_domino_inner_precharge_1: footed domino AND3 with inner-node precharge.
// X follows CLK & A & B & C while the inputs only rise during evaluate. Once
// dyn has discharged, the cell keeps X high until the next precharge whatever
// the inputs do, so the model drives X unknown from an input falling while
// CLK is high until CLK falls.

`timescale 1ns / 1ps
`celldefine
module kolm__and3_domino_inner_precharge_1 (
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
        (A => X) = 0.1785;
        (B => X) = 0.2058;
        (C => X) = 0.2256;
        (CLK => X) = (0.2323, 0.1810);
        // Checks at tt from the constraint tables at 122.5 ps on the input and on CLK
        $setup(negedge A, posedge CLK, -0.1912);
        $hold(negedge CLK, posedge A, -0.0925);
        $setup(negedge B, posedge CLK, -0.1724);
        $hold(negedge CLK, posedge B, -0.1269);
        $setup(negedge C, posedge CLK, -0.1537);
        $hold(negedge CLK, posedge C, -0.1474);
    endspecify
endmodule
`endcelldefine
