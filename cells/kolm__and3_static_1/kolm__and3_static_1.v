// kolm__and3_static_1: static AND3, the reference for the domino cells.

`timescale 1ns / 1ps
`celldefine
module kolm__and3_static_1 (
    X,
    A,
    B,
    C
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
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif

    assign X = A & B & C;
endmodule
`endcelldefine
