// An S1 output straight into a flip-flop.
module s1_into_flop (clk, sleep, a, b, q);
  input clk;
  input sleep;
  input a;
  input b;
  output q;
  wire y;

  pg_nand2_1_s1 gate (.A(a), .B(b), .SLEEP(sleep), .Y(y));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(y), .Q(q));
endmodule
