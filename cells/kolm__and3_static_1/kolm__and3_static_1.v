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

    // Delays at tt from the Liberty tables at 53.1 ps input transition and
    // 7.07 fF load, written by scripts/char/characterise.tcl
    specify
        (A => X) = (0.1549, 0.1870);
        (B => X) = (0.1621, 0.2127);
        (C => X) = (0.1647, 0.2350);
    endspecify
endmodule
`endcelldefine
