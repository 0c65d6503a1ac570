// Timing report sample design
module probe(input clk, input d, output q, output r);
  wire n1, n2, n3;
  sky130_fd_sc_hd__clkbuf_4 c0(.A(clk), .X(n1));
  sky130_fd_sc_hd__dfxtp_1 f0(.CLK(n1), .D(d), .Q(n2));
  sky130_fd_sc_hd__nand2_1 g0(.A(n2), .B(n2), .Y(n3));
  sky130_fd_sc_hd__buf_1 b0(.A(n3), .X(q));
  sky130_fd_sc_hd__buf_4 b1(.A(n2), .X(r));
endmodule
