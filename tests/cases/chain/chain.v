module chain_test (clk,
    in,
    out);
 input clk;
 input [1:0] in;
 output out;

 wire clknet_0_clk;
 wire one;
 wire \footless_and.clkd ;
 wire \footless_and.pclk2 ;
 wire \footless_and.pclk3 ;
 wire \footless_and.in[0] ;
 wire \footless_and.in[1] ;
 wire \footless_and.first[0] ;
 wire \footless_and.first[1] ;
 wire \footless_and.second ;
 wire \footless_and.x ;

 sky130_fd_sc_hd__clkbuf_1 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dfxtp_1 \launch[0]$_DFF_P_  (.D(in[0]),
    .Q(\footless_and.in[0] ),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__dfxtp_1 \launch[1]$_DFF_P_  (.D(in[1]),
    .Q(\footless_and.in[1] ),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__conb_1 _1_ (.HI(one),
    .LO());
 kolm__domino_pclk_1 \footless_and.clock2  (.CLK(clknet_0_clk),
    .CLKD(\footless_and.clkd ),
    .PCLK(\footless_and.pclk2 ));
 kolm__domino_pclk_1 \footless_and.clock3  (.CLK(\footless_and.pclk2 ),
    .CLKD(),
    .PCLK(\footless_and.pclk3 ));
 kolm__and3_domino_keeper_1 \footless_and.level1[0].cell  (.A(\footless_and.in[0] ),
    .B(one),
    .C(one),
    .CLK(\footless_and.clkd ),
    .X(\footless_and.first[0] ));
 kolm__and3_domino_keeper_1 \footless_and.level1[1].cell  (.A(\footless_and.in[1] ),
    .B(1'b1),
    .C(1'b1),
    .CLK(\footless_and.clkd ),
    .X(\footless_and.first[1] ));
 kolm__and3_domino_footless_1 \footless_and.level2  (.A(\footless_and.first[0] ),
    .B(\footless_and.first[1] ),
    .C(one),
    .CLK(\footless_and.pclk2 ),
    .X(\footless_and.second ));
 kolm__and3_domino_footless_1 \footless_and.level3  (.A(\footless_and.second ),
    .B(one),
    .C(one),
    .CLK(\footless_and.pclk3 ),
    .X(\footless_and.x ));
 sky130_fd_sc_hd__dlxtp_1 \capture$_DLATCH_P_  (.D(\footless_and.x ),
    .Q(out),
    .GATE(clknet_0_clk));
endmodule
