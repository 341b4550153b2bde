// Two keeper cells, each captured by a latch open while clk is high. The
// late latch's gate sits three clkbuf_1 behind clk, past the precharge of
// its domino cell at ss; the other latch's gate is on clk itself.
module two_latches (clk, a, b, c, early_out, late_out);
  input clk, a, b, c;
  output early_out, late_out;
  wire qa, qb, qc, early_x, late_x, gate_1, gate_2, gate_3;

  sky130_fd_sc_hd__dfxtp_1 launch_a (.CLK(clk), .D(a), .Q(qa));
  sky130_fd_sc_hd__dfxtp_1 launch_b (.CLK(clk), .D(b), .Q(qb));
  sky130_fd_sc_hd__dfxtp_1 launch_c (.CLK(clk), .D(c), .Q(qc));

  kolm__and3_domino_keeper_1 early_and (.A(qa), .B(qb), .C(qc), .CLK(clk), .X(early_x));
  kolm__and3_domino_keeper_1 late_and (.A(qa), .B(qb), .C(qc), .CLK(clk), .X(late_x));

  sky130_fd_sc_hd__dlxtp_1 early_latch (.GATE(clk), .D(early_x), .Q(early_out));
  sky130_fd_sc_hd__clkbuf_1 delay_1 (.A(clk), .X(gate_1));
  sky130_fd_sc_hd__clkbuf_1 delay_2 (.A(gate_1), .X(gate_2));
  sky130_fd_sc_hd__clkbuf_1 delay_3 (.A(gate_2), .X(gate_3));
  sky130_fd_sc_hd__dlxtp_1 late_latch (.GATE(gate_3), .D(late_x), .Q(late_out));
endmodule
