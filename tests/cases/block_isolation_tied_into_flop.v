// An S1 and an S2 held awake by a sleep tie, one through an hd buffer, into
// flip-flops.
module tied_into_flop (clk, a, b, q);
  input clk;
  input a;
  input b;
  output [1:0] q;
  wire tie;
  wire tie_buffered;
  wire [1:0] y;

  pg_sleeptie_1 hold (.LO(tie));
  sky130_fd_sc_hd__buf_2 spread (.A(tie), .X(tie_buffered));
  pg_nand2_1_s1 gate_0 (.A(a), .B(b), .SLEEP(tie), .Y(y[0]));
  pg_nand2_1_s2 gate_1 (.A(a), .B(b), .SLEEP(tie_buffered), .Y(y[1]));
  sky130_fd_sc_hd__dfxtp_1 capture_0 (.CLK(clk), .D(y[0]), .Q(q[0]));
  sky130_fd_sc_hd__dfxtp_1 capture_1 (.CLK(clk), .D(y[1]), .Q(q[1]));
endmodule
