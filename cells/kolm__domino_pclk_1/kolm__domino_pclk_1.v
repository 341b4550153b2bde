// kolm__domino_pclk_1: precharge clock for a footless domino level

`timescale 1ns / 1ps
`celldefine
module kolm__domino_pclk_1 (
    CLKD,
    PCLK,
    CLK
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output CLKD;
    output PCLK;
    input  CLK;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif

    // PCLK is CLK OR the replica's output, which follows CLK one precharge
    // late, so both outputs settle to CLK
    assign CLKD = CLK;
    assign PCLK = CLK;

    // Delays at tt from the Liberty tables at 53.1 ps input transition and
    // 7.07 fF load, written by scripts/char/characterise.tcl
    specify
        (CLK => CLKD) = (0.1235, 0.1396);
        (CLK => PCLK) = (0.1144, 0.6982);
    endspecify
endmodule
`endcelldefine
