// Only hd cells.
module no_pg (clk, a, q);
  input clk;
  input a;
  output q;

  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(a), .Q(q));
endmodule
