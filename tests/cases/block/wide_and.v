// block/wide_and.v flattened as the routed netlist names it, with one clock
// buffer and one inverter for the launch flops and no other buffers
module wide_and (clk,
    in,
    out);
 input clk;
 input [26:0] in;
 output [3:0] out;

 wire clknet_0_clk;
 wire clk_n;
 wire \launch[0] ;
 wire \launch[1] ;
 wire \launch[2] ;
 wire \launch[3] ;
 wire \launch[4] ;
 wire \launch[5] ;
 wire \launch[6] ;
 wire \launch[7] ;
 wire \launch[8] ;
 wire \launch[9] ;
 wire \launch[10] ;
 wire \launch[11] ;
 wire \launch[12] ;
 wire \launch[13] ;
 wire \launch[14] ;
 wire \launch[15] ;
 wire \launch[16] ;
 wire \launch[17] ;
 wire \launch[18] ;
 wire \launch[19] ;
 wire \launch[20] ;
 wire \launch[21] ;
 wire \launch[22] ;
 wire \launch[23] ;
 wire \launch[24] ;
 wire \launch[25] ;
 wire \launch[26] ;
 wire \static_and.first[0] ;
 wire \static_and.first[1] ;
 wire \static_and.first[2] ;
 wire \static_and.first[3] ;
 wire \static_and.first[4] ;
 wire \static_and.first[5] ;
 wire \static_and.first[6] ;
 wire \static_and.first[7] ;
 wire \static_and.first[8] ;
 wire \static_and.second[0] ;
 wire \static_and.second[1] ;
 wire \static_and.second[2] ;
 wire \keeper_and.first[0] ;
 wire \keeper_and.first[1] ;
 wire \keeper_and.first[2] ;
 wire \keeper_and.first[3] ;
 wire \keeper_and.first[4] ;
 wire \keeper_and.first[5] ;
 wire \keeper_and.first[6] ;
 wire \keeper_and.first[7] ;
 wire \keeper_and.first[8] ;
 wire \keeper_and.second[0] ;
 wire \keeper_and.second[1] ;
 wire \keeper_and.second[2] ;
 wire \inner_and.first[0] ;
 wire \inner_and.first[1] ;
 wire \inner_and.first[2] ;
 wire \inner_and.first[3] ;
 wire \inner_and.first[4] ;
 wire \inner_and.first[5] ;
 wire \inner_and.first[6] ;
 wire \inner_and.first[7] ;
 wire \inner_and.first[8] ;
 wire \inner_and.second[0] ;
 wire \inner_and.second[1] ;
 wire \inner_and.second[2] ;
 wire \footless_and.first[0] ;
 wire \footless_and.first[1] ;
 wire \footless_and.first[2] ;
 wire \footless_and.first[3] ;
 wire \footless_and.first[4] ;
 wire \footless_and.first[5] ;
 wire \footless_and.first[6] ;
 wire \footless_and.first[7] ;
 wire \footless_and.first[8] ;
 wire \footless_and.second[0] ;
 wire \footless_and.second[1] ;
 wire \footless_and.second[2] ;
 wire static_x;
 wire keeper_x;
 wire inner_x;
 wire footless_x;
 wire \footless_and.clk1 ;
 wire \footless_and.clk2 ;
 wire \footless_and.clk3 ;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkinv_2 clkinv_clk_n (.A(clknet_0_clk),
    .Y(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[0]$_DFF_N_  (.D(in[0]),
    .Q(\launch[0] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[1]$_DFF_N_  (.D(in[1]),
    .Q(\launch[1] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[2]$_DFF_N_  (.D(in[2]),
    .Q(\launch[2] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[3]$_DFF_N_  (.D(in[3]),
    .Q(\launch[3] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[4]$_DFF_N_  (.D(in[4]),
    .Q(\launch[4] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[5]$_DFF_N_  (.D(in[5]),
    .Q(\launch[5] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[6]$_DFF_N_  (.D(in[6]),
    .Q(\launch[6] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[7]$_DFF_N_  (.D(in[7]),
    .Q(\launch[7] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[8]$_DFF_N_  (.D(in[8]),
    .Q(\launch[8] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[9]$_DFF_N_  (.D(in[9]),
    .Q(\launch[9] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[10]$_DFF_N_  (.D(in[10]),
    .Q(\launch[10] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[11]$_DFF_N_  (.D(in[11]),
    .Q(\launch[11] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[12]$_DFF_N_  (.D(in[12]),
    .Q(\launch[12] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[13]$_DFF_N_  (.D(in[13]),
    .Q(\launch[13] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[14]$_DFF_N_  (.D(in[14]),
    .Q(\launch[14] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[15]$_DFF_N_  (.D(in[15]),
    .Q(\launch[15] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[16]$_DFF_N_  (.D(in[16]),
    .Q(\launch[16] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[17]$_DFF_N_  (.D(in[17]),
    .Q(\launch[17] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[18]$_DFF_N_  (.D(in[18]),
    .Q(\launch[18] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[19]$_DFF_N_  (.D(in[19]),
    .Q(\launch[19] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[20]$_DFF_N_  (.D(in[20]),
    .Q(\launch[20] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[21]$_DFF_N_  (.D(in[21]),
    .Q(\launch[21] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[22]$_DFF_N_  (.D(in[22]),
    .Q(\launch[22] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[23]$_DFF_N_  (.D(in[23]),
    .Q(\launch[23] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[24]$_DFF_N_  (.D(in[24]),
    .Q(\launch[24] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[25]$_DFF_N_  (.D(in[25]),
    .Q(\launch[25] ),
    .CLK(clk_n));
 sky130_fd_sc_hd__dfxtp_1 \launch[26]$_DFF_N_  (.D(in[26]),
    .Q(\launch[26] ),
    .CLK(clk_n));
 kolm__and3_static_1 \static_and.level1[0].cell  (.A(\launch[0] ),
    .B(\launch[1] ),
    .C(\launch[2] ),
    .X(\static_and.first[0] ));
 kolm__and3_static_1 \static_and.level1[1].cell  (.A(\launch[3] ),
    .B(\launch[4] ),
    .C(\launch[5] ),
    .X(\static_and.first[1] ));
 kolm__and3_static_1 \static_and.level1[2].cell  (.A(\launch[6] ),
    .B(\launch[7] ),
    .C(\launch[8] ),
    .X(\static_and.first[2] ));
 kolm__and3_static_1 \static_and.level1[3].cell  (.A(\launch[9] ),
    .B(\launch[10] ),
    .C(\launch[11] ),
    .X(\static_and.first[3] ));
 kolm__and3_static_1 \static_and.level1[4].cell  (.A(\launch[12] ),
    .B(\launch[13] ),
    .C(\launch[14] ),
    .X(\static_and.first[4] ));
 kolm__and3_static_1 \static_and.level1[5].cell  (.A(\launch[15] ),
    .B(\launch[16] ),
    .C(\launch[17] ),
    .X(\static_and.first[5] ));
 kolm__and3_static_1 \static_and.level1[6].cell  (.A(\launch[18] ),
    .B(\launch[19] ),
    .C(\launch[20] ),
    .X(\static_and.first[6] ));
 kolm__and3_static_1 \static_and.level1[7].cell  (.A(\launch[21] ),
    .B(\launch[22] ),
    .C(\launch[23] ),
    .X(\static_and.first[7] ));
 kolm__and3_static_1 \static_and.level1[8].cell  (.A(\launch[24] ),
    .B(\launch[25] ),
    .C(\launch[26] ),
    .X(\static_and.first[8] ));
 kolm__and3_static_1 \static_and.level2[0].cell  (.A(\static_and.first[0] ),
    .B(\static_and.first[1] ),
    .C(\static_and.first[2] ),
    .X(\static_and.second[0] ));
 kolm__and3_static_1 \static_and.level2[1].cell  (.A(\static_and.first[3] ),
    .B(\static_and.first[4] ),
    .C(\static_and.first[5] ),
    .X(\static_and.second[1] ));
 kolm__and3_static_1 \static_and.level2[2].cell  (.A(\static_and.first[6] ),
    .B(\static_and.first[7] ),
    .C(\static_and.first[8] ),
    .X(\static_and.second[2] ));
 kolm__and3_static_1 \static_and.level3  (.A(\static_and.second[0] ),
    .B(\static_and.second[1] ),
    .C(\static_and.second[2] ),
    .X(static_x));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level1[0].cell  (.A(\launch[0] ),
    .B(\launch[1] ),
    .C(\launch[2] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.first[0] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level1[1].cell  (.A(\launch[3] ),
    .B(\launch[4] ),
    .C(\launch[5] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.first[1] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level1[2].cell  (.A(\launch[6] ),
    .B(\launch[7] ),
    .C(\launch[8] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.first[2] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level1[3].cell  (.A(\launch[9] ),
    .B(\launch[10] ),
    .C(\launch[11] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.first[3] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level1[4].cell  (.A(\launch[12] ),
    .B(\launch[13] ),
    .C(\launch[14] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.first[4] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level1[5].cell  (.A(\launch[15] ),
    .B(\launch[16] ),
    .C(\launch[17] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.first[5] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level1[6].cell  (.A(\launch[18] ),
    .B(\launch[19] ),
    .C(\launch[20] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.first[6] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level1[7].cell  (.A(\launch[21] ),
    .B(\launch[22] ),
    .C(\launch[23] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.first[7] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level1[8].cell  (.A(\launch[24] ),
    .B(\launch[25] ),
    .C(\launch[26] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.first[8] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level2[0].cell  (.A(\keeper_and.first[0] ),
    .B(\keeper_and.first[1] ),
    .C(\keeper_and.first[2] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.second[0] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level2[1].cell  (.A(\keeper_and.first[3] ),
    .B(\keeper_and.first[4] ),
    .C(\keeper_and.first[5] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.second[1] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level2[2].cell  (.A(\keeper_and.first[6] ),
    .B(\keeper_and.first[7] ),
    .C(\keeper_and.first[8] ),
    .CLK(clknet_0_clk),
    .X(\keeper_and.second[2] ));
 kolm__and3_domino_keeper_1 \keeper_and.keeper.level3  (.A(\keeper_and.second[0] ),
    .B(\keeper_and.second[1] ),
    .C(\keeper_and.second[2] ),
    .CLK(clknet_0_clk),
    .X(keeper_x));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level1[0].cell  (.A(\launch[0] ),
    .B(\launch[1] ),
    .C(\launch[2] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.first[0] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level1[1].cell  (.A(\launch[3] ),
    .B(\launch[4] ),
    .C(\launch[5] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.first[1] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level1[2].cell  (.A(\launch[6] ),
    .B(\launch[7] ),
    .C(\launch[8] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.first[2] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level1[3].cell  (.A(\launch[9] ),
    .B(\launch[10] ),
    .C(\launch[11] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.first[3] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level1[4].cell  (.A(\launch[12] ),
    .B(\launch[13] ),
    .C(\launch[14] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.first[4] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level1[5].cell  (.A(\launch[15] ),
    .B(\launch[16] ),
    .C(\launch[17] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.first[5] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level1[6].cell  (.A(\launch[18] ),
    .B(\launch[19] ),
    .C(\launch[20] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.first[6] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level1[7].cell  (.A(\launch[21] ),
    .B(\launch[22] ),
    .C(\launch[23] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.first[7] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level1[8].cell  (.A(\launch[24] ),
    .B(\launch[25] ),
    .C(\launch[26] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.first[8] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level2[0].cell  (.A(\inner_and.first[0] ),
    .B(\inner_and.first[1] ),
    .C(\inner_and.first[2] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.second[0] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level2[1].cell  (.A(\inner_and.first[3] ),
    .B(\inner_and.first[4] ),
    .C(\inner_and.first[5] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.second[1] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level2[2].cell  (.A(\inner_and.first[6] ),
    .B(\inner_and.first[7] ),
    .C(\inner_and.first[8] ),
    .CLK(clknet_0_clk),
    .X(\inner_and.second[2] ));
 kolm__and3_domino_inner_precharge_1 \inner_and.inner.level3  (.A(\inner_and.second[0] ),
    .B(\inner_and.second[1] ),
    .C(\inner_and.second[2] ),
    .CLK(clknet_0_clk),
    .X(inner_x));
 kolm__domino_pclk_1 \footless_and.pclk2  (.CLK(clknet_0_clk),
    .CLKD(\footless_and.clk1 ),
    .PCLK(\footless_and.clk2 ));
 kolm__domino_pclk_1 \footless_and.pclk3  (.CLK(\footless_and.clk2 ),
    .CLKD(),
    .PCLK(\footless_and.clk3 ));
 kolm__and3_domino_keeper_1 \footless_and.level1[0].cell  (.A(\launch[0] ),
    .B(\launch[1] ),
    .C(\launch[2] ),
    .CLK(\footless_and.clk1 ),
    .X(\footless_and.first[0] ));
 kolm__and3_domino_keeper_1 \footless_and.level1[1].cell  (.A(\launch[3] ),
    .B(\launch[4] ),
    .C(\launch[5] ),
    .CLK(\footless_and.clk1 ),
    .X(\footless_and.first[1] ));
 kolm__and3_domino_keeper_1 \footless_and.level1[2].cell  (.A(\launch[6] ),
    .B(\launch[7] ),
    .C(\launch[8] ),
    .CLK(\footless_and.clk1 ),
    .X(\footless_and.first[2] ));
 kolm__and3_domino_keeper_1 \footless_and.level1[3].cell  (.A(\launch[9] ),
    .B(\launch[10] ),
    .C(\launch[11] ),
    .CLK(\footless_and.clk1 ),
    .X(\footless_and.first[3] ));
 kolm__and3_domino_keeper_1 \footless_and.level1[4].cell  (.A(\launch[12] ),
    .B(\launch[13] ),
    .C(\launch[14] ),
    .CLK(\footless_and.clk1 ),
    .X(\footless_and.first[4] ));
 kolm__and3_domino_keeper_1 \footless_and.level1[5].cell  (.A(\launch[15] ),
    .B(\launch[16] ),
    .C(\launch[17] ),
    .CLK(\footless_and.clk1 ),
    .X(\footless_and.first[5] ));
 kolm__and3_domino_keeper_1 \footless_and.level1[6].cell  (.A(\launch[18] ),
    .B(\launch[19] ),
    .C(\launch[20] ),
    .CLK(\footless_and.clk1 ),
    .X(\footless_and.first[6] ));
 kolm__and3_domino_keeper_1 \footless_and.level1[7].cell  (.A(\launch[21] ),
    .B(\launch[22] ),
    .C(\launch[23] ),
    .CLK(\footless_and.clk1 ),
    .X(\footless_and.first[7] ));
 kolm__and3_domino_keeper_1 \footless_and.level1[8].cell  (.A(\launch[24] ),
    .B(\launch[25] ),
    .C(\launch[26] ),
    .CLK(\footless_and.clk1 ),
    .X(\footless_and.first[8] ));
 kolm__and3_domino_footless_1 \footless_and.level2[0].cell  (.A(\footless_and.first[0] ),
    .B(\footless_and.first[1] ),
    .C(\footless_and.first[2] ),
    .CLK(\footless_and.clk2 ),
    .X(\footless_and.second[0] ));
 kolm__and3_domino_footless_1 \footless_and.level2[1].cell  (.A(\footless_and.first[3] ),
    .B(\footless_and.first[4] ),
    .C(\footless_and.first[5] ),
    .CLK(\footless_and.clk2 ),
    .X(\footless_and.second[1] ));
 kolm__and3_domino_footless_1 \footless_and.level2[2].cell  (.A(\footless_and.first[6] ),
    .B(\footless_and.first[7] ),
    .C(\footless_and.first[8] ),
    .CLK(\footless_and.clk2 ),
    .X(\footless_and.second[2] ));
 kolm__and3_domino_footless_1 \footless_and.level3  (.A(\footless_and.second[0] ),
    .B(\footless_and.second[1] ),
    .C(\footless_and.second[2] ),
    .CLK(\footless_and.clk3 ),
    .X(footless_x));
 sky130_fd_sc_hd__dlxtp_1 \capture[0]$_DLATCH_P_  (.D(static_x),
    .Q(out[0]),
    .GATE(clknet_0_clk));
 sky130_fd_sc_hd__dlxtp_1 \capture[1]$_DLATCH_P_  (.D(keeper_x),
    .Q(out[1]),
    .GATE(clknet_0_clk));
 sky130_fd_sc_hd__dlxtp_1 \capture[2]$_DLATCH_P_  (.D(inner_x),
    .Q(out[2]),
    .GATE(clknet_0_clk));
 sky130_fd_sc_hd__dlxtp_1 \capture[3]$_DLATCH_P_  (.D(footless_x),
    .Q(out[3]),
    .GATE(clknet_0_clk));
endmodule
