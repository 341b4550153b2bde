module wide_and (clk,
    in,
    out);
 input clk;
 input [2:0] in;
 output out;

 wire clknet_0_clk;
 wire net32;
 wire _1_;
 wire \tree.in[0] ;
 wire \tree.in[1] ;
 wire \tree.in[2] ;
 wire \tree.first[0] ;
 wire \tree.clk1 ;
 wire \tree.clk2 ;
 wire \tree.x ;
 wire \tree.static_x ;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__inv_1 _2__32 (.A(clknet_0_clk),
    .Y(net32));
 sky130_fd_sc_hd__dfxtp_1 \launch[0]$_DFF_N_  (.D(in[0]),
    .Q(\tree.in[0] ),
    .CLK(net32));
 sky130_fd_sc_hd__dfxtp_1 \launch[1]$_DFF_N_  (.D(in[1]),
    .Q(\tree.in[1] ),
    .CLK(net32));
 sky130_fd_sc_hd__dfxtp_1 \launch[2]$_DFF_N_  (.D(in[2]),
    .Q(\tree.in[2] ),
    .CLK(net32));
 sky130_fd_sc_hd__conb_1 _3_ (.HI(_1_),
    .LO());
 kolm__domino_pclk_1 \tree.pclk  (.CLK(clknet_0_clk),
    .CLKD(\tree.clk1 ),
    .PCLK(\tree.clk2 ));
 kolm__and3_domino_keeper_1 \tree.level1  (.A(\tree.in[0] ),
    .B(\tree.in[1] ),
    .C(\tree.in[2] ),
    .CLK(\tree.clk1 ),
    .X(\tree.first[0] ));
 kolm__and3_domino_footless_1 \tree.level2  (.A(\tree.first[0] ),
    .B(_1_),
    .C(1'b1),
    .CLK(\tree.clk2 ),
    .X(\tree.x ));
 kolm__and3_static_1 \tree.static  (.A(\tree.in[0] ),
    .B(\tree.in[1] ),
    .C(\tree.in[2] ),
    .X(\tree.static_x ));
 sky130_fd_sc_hd__dlxtp_1 \capture$_DLATCH_P_  (.D(\tree.x ),
    .Q(out),
    .GATE(clknet_0_clk));
endmodule
