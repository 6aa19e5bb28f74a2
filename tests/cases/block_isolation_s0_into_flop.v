// An S0 cell on the sleep net straight into a flip-flop: S0 never switches off.
module s0_into_flop (clk, sleep, a, b, q);
  input clk;
  input sleep;
  input a;
  input b;
  output q;
  wire y;

  pg_nand2_1_s0 gate (.A(a), .B(b), .SLEEP(sleep), .Y(y));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(y), .Q(q));
endmodule
