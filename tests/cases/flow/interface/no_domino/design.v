// A static AND3 captured by a latch, and a keeper cell whose X goes to a
// flop: no latch captures a domino X.
module no_domino (clk, a, b, c, static_out, domino_out);
  input clk, a, b, c;
  output static_out, domino_out;
  wire qa, qb, qc, static_x, domino_x;

  sky130_fd_sc_hd__dfxtp_1 launch_a (.CLK(clk), .D(a), .Q(qa));
  sky130_fd_sc_hd__dfxtp_1 launch_b (.CLK(clk), .D(b), .Q(qb));
  sky130_fd_sc_hd__dfxtp_1 launch_c (.CLK(clk), .D(c), .Q(qc));

  kolm__and3_static_1 static_and (.A(qa), .B(qb), .C(qc), .X(static_x));
  kolm__and3_domino_keeper_1 domino_and (.A(qa), .B(qb), .C(qc), .CLK(clk), .X(domino_x));

  sky130_fd_sc_hd__dlxtp_1 static_latch (.GATE(clk), .D(static_x), .Q(static_out));
  sky130_fd_sc_hd__dfxtp_1 domino_flop (.CLK(clk), .D(domino_x), .Q(domino_out));
endmodule
